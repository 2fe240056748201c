* tune_offset.sp: run `ngspice -b benches/blocks/tune_offset.sp` from a folder with corner.spice and .spiceinit
* ------------------------------------------------------------------------------------------------
* tune_offset.sp: filter ota's G against the locked reference, over temperature
* ------------------------------------------------------------------------------------------------
* The loop forces the master's large-signal G, offset included, to I_ref / Vd. A second ota with
* its own cmfb stands for the filter's seven: its G from a +-5 mV step at the same vb, outputs
* shorted, gives the G error G Vd / I_ref - 1 at code 16. The mismatch draw is made once, at
* parse time, so the temperature changes within the run and the draw is read back at each one.
.include corner.spice
.include build/layout/ota.spice
.include build/layout/cmfb.spice
.include cells/bias.sp
.include cells/dac.sp
.include cells/vbbuf.sp
.include cells/tune.sp
* KLU met NaN in the first Newton step at some mismatch seeds; the default sparse solver does not
.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------------------------
* Supplies, bias current and code 16
* ------------------------------------------------------------------------------------------------
vdd       vdd    0      {vdd}
vddd      vddd   0      {vddd}
vbench    vbench 0      {vdd}
ibias     vbench ibias  10u
vd0       d0     0      0
vd1       d1     0      0
vd2       d2     0      0
vd3       d3     0      0
vd4       d4     0      {vddd}
vtrack    track  0      {vddd}

xbias     ibias ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 ib13 ib14 vcm vdd 0 bias
xdac      d0 d1 d2 d3 d4 vdac vpref vdd vddd 0 dac
xtune     d0 d1 d2 d3 d4 track vdac vpref vbin vb vcm ib12 ib13 ib14 vddtune vddd 0 tune
vtune     vddtune 0      {vdd}                                  $ the tune cell's own current
xbuf      vbin vb vb ib11 vdd 0 vbbuf
.nodeset v(xtune.o1)=1.5

* sinks for the bias outputs of the other six otas and two cmfbs, which would float
vsink2    ib2    0      0.8
vsink3    ib3    0      0.8
vsink4    ib4    0      0.8
vsink5    ib5    0      0.8
vsink6    ib6    0      0.8
vsink7    ib7    0      0.8
vsink9    ib9    0      0.8
vsink10   ib10   0      0.8

* ------------------------------------------------------------------------------------------------
* Filter ota at the loop's vb, biased by the bias cell like the filter's
* ------------------------------------------------------------------------------------------------
* The 0 V source shorts the outputs differentially and leaves the common mode to the cmfb, so its
* current is the output current.
vin       in     0      0.005
einp      inp    vcm    vol = '0.5 * v(in)'
einn      inn    vcm    vol = '-0.5 * v(in)'
xslave    inp    inn    outp   outn   vb     slavecmc ib1 vdd 0 ota
xslavecm  outp   outn   vcm    slavecmc ib8  vdd  0  cmfb
vshort    outp   outn   0
cloadp    outp   0      2p
cloadn    outn   0      2p

.control
set wr_singlescale

* ------------------------------------------------------------------------------------------------
* Lock and G at 27, -40 and 85 C
* ------------------------------------------------------------------------------------------------
* Each temperature solves the operating point twice, with the ota's input at +5 and -5 mV, and the
* two must agree on vb. A solution far from lock gives no figure, since the loop can also settle
* with the master's level shift collapsed (current error near -90 %): its current error, rload's
* current over I_ref, must lie within 5 %, both margins at 50 mV or more and the reference current
* within 4.5 to 10.5 uA. The window is wider than the lock row's 0.2 %, because under mismatch the
* integrator's offset across rload reads as current error, and that error is part of the G error.
* Newton solves first; a solution outside the windows is solved again from a 100 us transient
* after a supply step, which is how the lock deck reaches its operating points.
foreach temperature 27 -40 85
  set tag = $temperature
  if $temperature < 0
    set tag = m40
  end
  option temp = $temperature
  foreach input 0.005 -0.005
    alter vin dc = $input
    set locked = 0
    foreach attempt 1 2
      if $locked = 0
        if $attempt = 2
          optran 0 0 0 100n 100u 0
          echo "transient start at $temperature C"
        end
        op
        let ok = 0
        if length(v(vb)) = 1
          let iref_ua = 1e6 * (abs(@n.xtune.xrsensen.nr1[ibody]) + abs(@n.xtune.xrsensep.nr1[ibody])) / 2
          let lock_error_pct = -1e8 * @n.xtune.xrload1.nr1[ibody] / iref_ua
          let margin_lo_mv = 1000 * (v(xtune.vint) - v(xtune.vlo))
          let margin_hi_mv = 1000 * (v(xtune.vint2) - v(xtune.vlo))
          let vb_v = v(vb)
          let idd_tune_ua = -1e6 * i(vtune)
          let iout = i(vshort)
          let draw_mv = 1000 * @n.xtune.xrefn.nsg13_hv_nmos[delvto]
          let draw_rsh = @n.xtune.xrsensen.nr1[nsmm_rsh]
          if abs(lock_error_pct) <= 5 and margin_lo_mv >= 50 and margin_hi_mv >= 50 and iref_ua >= 4.5 and iref_ua <= 10.5
            let ok = 1
          end
        end
        if ok = 1
          set locked = 1
        end
        if $attempt = 2
          optran 1 1 1 100n 10u 0
        end
      end
    end
    if $locked = 0
      echo "no lock at $temperature C: vb $&vb_v V, error $&lock_error_pct %, margins $&margin_lo_mv and $&margin_hi_mv mV, reference $&iref_ua uA"
      quit 1
    end
    if $input > 0
      set plus = $curplot
    end
  end

  let vd_mv = 1000 * (v(xtune.vdp) - v(xtune.vdn))
  let g_us = ({$plus}.iout - iout) / 0.01 * 1e6
  let target_us = iref_ua / vd_mv * 1000
  let g_error_pct = 100 * (g_us / target_us - 1)
  let vb_step_mv = 1000 * abs({$plus}.vb_v - vb_v)
  let held = 0
  if vb_step_mv <= 0.1
    let held = 1
  end
  if held = 0
    echo "vb moved $&vb_step_mv mV between the two inputs at $temperature C"
    quit 1
  end

  * the draw of 27 C holds at every temperature, to the digits that a variable keeps
  if $temperature = 27
    set draw27 = "$&draw_mv"
    set rsh27 = "$&draw_rsh"
    set error27 = "$&g_error_pct"
  end
  let draw_moved = abs(draw_mv - $draw27) / (abs(draw_mv) + 1e-3) + abs(draw_rsh / $rsh27 - 1)
  let same_draw = 0
  if draw_moved <= 1e-4
    let same_draw = 1
  end
  if same_draw = 0
    echo "the mismatch draw changed at $temperature C"
    quit 1
  end

  echo "vb_v_$tag = $&vb_v"
  echo "vd_mv_$tag = $&vd_mv"
  echo "iref_ua_$tag = $&iref_ua"
  echo "lock_error_pct_$tag = $&lock_error_pct"
  echo "margin_lo_mv_$tag = $&margin_lo_mv"
  echo "margin_hi_mv_$tag = $&margin_hi_mv"
  echo "target_us_$tag = $&target_us"
  echo "idd_tune_ua_$tag = $&idd_tune_ua"
  echo "g_us_$tag = $&g_us"
  echo "g_error_pct_$tag = $&g_error_pct"
  if $temperature <> 27
    let drift_pct = g_error_pct - $error27
    echo "g_drift_pct_$tag = $&drift_pct"
  end
end
echo "draw_delvto_mv = $draw27"
echo "draw_nsmm_rsh = $rsh27"
.endc
.end
