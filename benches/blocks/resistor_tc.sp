* resistor_tc.sp: run `ngspice -b benches/blocks/resistor_tc.sp` from a folder with corner.spice and .spiceinit
* ------------------------------------------------------------------------------------------------
* resistor_tc.sp: temperature coefficients of the tune cell's Vd string
* ------------------------------------------------------------------------------------------------
* Each resistance is read at -40, 27 and 85 C and compared with the kit's model card by hand:
*   R = rsh l / (w + dw) (1 + tc1 dT + tc2 dT^2) + 2 rz (1 + tc1rc dT + tc2rc dT^2),  dT = T - 27 C
* The deck fails when any value departs from its hand value by more than tolerance_pct.
.include corner.spice
.include build/layout/ota.spice
.include build/layout/cmfb.spice
.include cells/tune.sp
* 1 TOhm from every node lets Newton solve the unpowered cell; it takes about 1e-6 of R(k)
.option reltol=1e-6 vntol=1e-9 rshunt=1e12

* ------------------------------------------------------------------------------------------------
* Sheet resistances of the corner
* ------------------------------------------------------------------------------------------------
vrshppd   rshppd   0  {rsh_rppd}
vrshhigh  rshhigh  0  {rsh_rhigh}

* ------------------------------------------------------------------------------------------------
* Single resistors, 1 uA each
* ------------------------------------------------------------------------------------------------
xlong     long     0  0  rppd  w=1u l=59.49u b=0
xshort    short    0  0  rppd  w=1u l=1.71u  b=0
xhigh     high     0  0  rhigh w=3u l=1.10u  b=0
ilong     0  long     1u
ishort    0  short    1u
ihigh     0  high     1u

* ------------------------------------------------------------------------------------------------
* The string as the tune cell wires it
* ------------------------------------------------------------------------------------------------
* Every port at 0 V leaves the cell unpowered, so its switches and feed are off and the current
* put into tap k returns through R(k) alone into vdn, which is held at 0 V.
xtune     0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 tune
vholdvdn  xtune.vdn  0  0
itap0     0  xtune.t0   0
itap16    0  xtune.t16  0
itap31    0  xtune.t31  0

.control
set wr_singlescale

op
set store = $curplot
let rsh_ppd  = v(rshppd)
let rsh_high = v(rshhigh)

* ------------------------------------------------------------------------------------------------
* Kit model cards (resistors_mod.lib)
* ------------------------------------------------------------------------------------------------
* dw is the card's width offset in the subcircuit plus the model's xw; rz is per head, rzspec / w
let tolerance_pct = 0.01
let dw_ppd        = 0.012
let tc1_ppd       = 170e-6
let tc2_ppd       = 0.4e-6
let rz_ppd        = 35
let tc1rc_ppd     = -950e-6
let tc2rc_ppd     = 0
let dw_high       = -0.08
let tc1_high      = -2300e-6
let tc2_high      = 2.1e-6
let rz_high       = 80 / 3
let tc1rc_high    = -2300e-6
let tc2rc_high    = 2.1e-6

* segment lengths of xs0 to xs30, xrtune1, and xrtune0's rhigh, in um
compose seg values 4.85 4.69 4.53 4.38 4.24 4.10 3.96 3.83 3.70 3.58 3.46 3.34 3.23 3.12 3.02 2.92 2.82 2.72 2.63 2.54 2.45 2.37 2.28 2.20 2.13 2.05 1.98 1.91 1.84 1.78 1.71
let long_um = 59.49
let high_w  = 3
let high_l  = 1.10

* ------------------------------------------------------------------------------------------------
* Resistances at -40, 27 and 85 C
* ------------------------------------------------------------------------------------------------
* columns: rppd long, rppd short, rhigh, R(0), R(16), R(31); rows in temperature order
* Every entry starts at -1 against a hand value of +1, so an entry that a failed op or a failed
* line leaves unset fails the comparison.
compose celsius values -40 27 85
let sim  = vector(18) * 0 - 1
let hand = vector(18) * 0 + 1
let row = 0
foreach temperature -40 27 85
  option temp = $temperature
  let dt = celsius[row] - 27
  let tcr_ppd   = 1 + tc1_ppd * dt + tc2_ppd * dt * dt
  let tcrc_ppd  = 1 + tc1rc_ppd * dt + tc2rc_ppd * dt * dt
  let tcr_high  = 1 + tc1_high * dt + tc2_high * dt * dt
  let tcrc_high = 1 + tc1rc_high * dt + tc2rc_high * dt * dt
  let head  = 2 * rz_ppd * tcrc_ppd
  let per_um = rsh_ppd / (1 + dw_ppd) * tcr_ppd
  let rhigh_hand = rsh_high * high_l / (high_w + dw_high) * tcr_high + 2 * rz_high * tcrc_high
  let base = 6 * row

  alter itap0  dc = 0
  alter itap16 dc = 0
  alter itap31 dc = 1u
  op
  let rlong  = v(long) / 1u
  let rshort = v(short) / 1u
  let rhigh  = v(high) / 1u
  let rtap   = v(xtune.t31) / 1u
  set last = $curplot
  setplot $store
  let sim[base]      = {$last}.rlong
  let sim[base + 1]  = {$last}.rshort
  let sim[base + 2]  = {$last}.rhigh
  let sim[base + 5]  = {$last}.rtap
  let hand[base]     = per_um * long_um + head
  let hand[base + 1] = per_um * seg[30] + head
  let hand[base + 2] = rhigh_hand
  let hand[base + 5] = rhigh_hand + per_um * long_um + head

  alter itap31 dc = 0
  alter itap16 dc = 1u
  op
  let rtap = v(xtune.t16) / 1u
  set last = $curplot
  setplot $store
  let sim[base + 4]  = {$last}.rtap
  let upper = seg[16, 30]
  let hand[base + 4] = rhigh_hand + per_um * (long_um + mean(upper) * length(upper)) + 16 * head

  alter itap16 dc = 0
  alter itap0  dc = 1u
  op
  let rtap = v(xtune.t0) / 1u
  set last = $curplot
  setplot $store
  let sim[base + 3]  = {$last}.rtap
  let hand[base + 3] = rhigh_hand + per_um * (long_um + mean(seg) * length(seg)) + 32 * head
  let row = row + 1
end

* ------------------------------------------------------------------------------------------------
* Figures and check
* ------------------------------------------------------------------------------------------------
* mean coefficient from -40 to 85 C against the 27 C value
let failed = 0
let column = 0
foreach name rppd_long rppd_short rhigh string_r0 string_r16 string_r31
  let r_m40 = sim[column]
  let r_27  = sim[column + 6]
  let r_85  = sim[column + 12]
  let tc_ppm = (r_85 - r_m40) / (r_27 * 125) * 1e6
  let hand_tc_ppm = (hand[column + 12] - hand[column]) / (hand[column + 6] * 125) * 1e6
  let ratio = vector(3)
  let ratio[0] = r_m40 / hand[column] - 1
  let ratio[1] = r_27 / hand[column + 6] - 1
  let ratio[2] = r_85 / hand[column + 12] - 1
  let departure = 100 * vecmax(abs(ratio))
  echo "{$name}_ohm_m40 = $&r_m40"
  echo "{$name}_ohm_27 = $&r_27"
  echo "{$name}_ohm_85 = $&r_85"
  echo "{$name}_tc_ppm = $&tc_ppm"
  echo "{$name}_hand_tc_ppm = $&hand_tc_ppm"
  echo "{$name}_departure_pct = $&departure"
  let within = 0
  if departure <= tolerance_pct
    let within = 1
  end
  if within = 0
    echo "$name departs from the kit's model card by more than $&tolerance_pct %"
    let failed = 1
  end
  let column = column + 1
end
let span = sim[9] / sim[11]
echo "string_span = $&span"
if failed
  quit 1
end
.endc
.end
