* tune_vi.sp: run `ngspice -b benches/blocks/tune_vi.sp` from a folder with corner.spice and .spiceinit
* ------------------------------------------------------------------------------------------------
* tune_vi.sp: phase margin of the tune cell's vb-to-current loop
* ------------------------------------------------------------------------------------------------
.include corner.spice
.include cells/tune.sp

* ------------------------------------------------------------------------------------------------
* Supplies and bias, as in the tune cell
* ------------------------------------------------------------------------------------------------
vdd       vdd    0      {vdd}
vvb       vb     0      0.46
voff      off    0      0
ifeed     tpg    0      2.5u
xtpdiode  tpg    tpg    vdd    vdd    sg13_hv_pmos w=8u l=8u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xtail     eatail vio    vdd    vdd    sg13_hv_pmos w=1.5u l=4u as=0.51p ad=0.51p ps=3.68u pd=3.68u
vtail     eatail 0      1.2

* ------------------------------------------------------------------------------------------------
* The loop, opened between vix and sense
* ------------------------------------------------------------------------------------------------
xvi       vb     sense  vix    vio    tpg    off    vdd    0      tune_vi

* Middlebrook probes: voltage injection in series, current injection into the amplifier side
vinj      sense  vix    dc 0 ac 1
iinj      0      sense  dc 0 ac 0

.control

* ------------------------------------------------------------------------------------------------
* Loop gain T = (Tv Ti - 1) / (Tv + Ti + 2) at the integrator's lower bound, code 16 at tt and
* the highest vb of the five corners
* ------------------------------------------------------------------------------------------------
foreach vbmv 150 460 880
  let vbnow = $vbmv / 1000
  alter vvb dc = $&vbnow
  op
  let vix_error_mv = (v(vix) - v(vb)) * 1000
  let tail_ua = i(vtail) * 1e6
  echo "vix_error_mv_vb$vbmv = $&vix_error_mv"
  echo "tail_ua_vb$vbmv = $&tail_ua"
  alter vinj acmag = 1
  alter iinj acmag = 0
  ac dec 20 10 100meg
  let tv = -v(vix) / v(sense)
  set voltplot = $curplot
  alter vinj acmag = 0
  alter iinj acmag = 1
  ac dec 20 10 100meg
  let ti = i(vinj) / (1 - i(vinj))
  let loop = ({$voltplot}.tv * ti - 1) / ({$voltplot}.tv + ti + 2)
  let gain_db = db(loop)
  let phase_deg = 180 / pi * cph(loop)
  meas ac funity when gain_db = 0 fall = 1
  meas ac phase_at find phase_deg at = funity
  let loop_gain_dc_db = gain_db[0]
  let unity_khz = funity / 1e3
  let phase_margin_deg = 180 + phase_at - phase_deg[0]
  echo "loop_gain_dc_db_vb$vbmv = $&loop_gain_dc_db"
  echo "unity_khz_vb$vbmv = $&unity_khz"
  echo "phase_margin_deg_vb$vbmv = $&phase_margin_deg"
end

.endc
.end
