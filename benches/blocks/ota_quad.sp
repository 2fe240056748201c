* ota_quad.sp: run `ngspice -b benches/blocks/ota_quad.sp` from a folder with corner.spice and .spiceinit
* ------------------------------------------------------------------------------------------------
* ota_quad.sp: gm and HD3 of the bare quad against size and tail
* ------------------------------------------------------------------------------------------------
.include corner.spice

* The output is a small difference of large currents, so the solution must be tight.
.option reltol=1e-6 abstol=1e-15

* ------------------------------------------------------------------------------------------------
* Quad with ideal drives
* ------------------------------------------------------------------------------------------------
* The gates are driven as the followers and the shift resistors drive them in the ota, and the
* drains sit at the fold voltage, so only the quad's own law shows. Each device is one finger of
* the total width, which matches the ota's HD3 within 0.2 dB at 10 um.
.param widthum = 10
.param tailua = 100
.param offset = 0.25
.param amplitude = 0.01
vtheta    theta  0      0
bhighp    highp  0      v = 1.95 + {amplitude} / 2 * sin(v(theta))
bhighn    highn  0      v = 1.95 - {amplitude} / 2 * sin(v(theta))
blowp     lowp   0      v = v(highp) - {offset}
blown     lown   0      v = v(highn) - {offset}
vfoldp    foldp  0      2.17
vfoldn    foldn  0      2.17
itail     tail   0      {tailua * 1u}
xm1       foldp  lowp   tail   0      sg13_hv_nmos w={widthum * 1u} l=2u ng=1 as={0.34p * widthum} ad={0.34p * widthum} ps={2u * widthum + 0.68u} pd={2u * widthum + 0.68u}
xm2       foldn  lown   tail   0      sg13_hv_nmos w={widthum * 1u} l=2u ng=1 as={0.34p * widthum} ad={0.34p * widthum} ps={2u * widthum + 0.68u} pd={2u * widthum + 0.68u}
xm3       foldn  highp  tail   0      sg13_hv_nmos w={widthum * 1u} l=2u ng=1 as={0.34p * widthum} ad={0.34p * widthum} ps={2u * widthum + 0.68u} pd={2u * widthum + 0.68u}
xm4       foldp  highn  tail   0      sg13_hv_nmos w={widthum * 1u} l=2u ng=1 as={0.34p * widthum} ad={0.34p * widthum} ps={2u * widthum + 0.68u} pd={2u * widthum + 0.68u}

.control

* ------------------------------------------------------------------------------------------------
* gm from +-10 mV and HD3 at 150 mV peak, over width, tail and gate offset
* ------------------------------------------------------------------------------------------------
* The output current is i(vfoldp) - i(vfoldn), half of (I2 + I3) - (I1 + I4) per side, which is
* the current that the ota's short-circuited outputs carry.
let case = 0
foreach widthum 10 7.5 5 4
  foreach tailua 100 130
    foreach offsetmv 150 250 350 450 550
      let case = case + 1
      alterparam widthum = $widthum
      alterparam tailua = $tailua
      let offsetnow = $offsetmv / 1000
      alterparam offset = $&offsetnow
      alterparam amplitude = 0.01
      reset
      dc vtheta -1.5707963 1.5707963 3.1415926
      let io = (i(vfoldp) - i(vfoldn)) / 2
      let gm_us = (io[1] - io[0]) / 0.02 * 1e6
      set gmtext = "$&gm_us"
      alterparam amplitude = 0.15
      reset
      dc vtheta 0 6.09 0.1963495408
      if length(v(theta)) <> 32
        echo "hd3 sweep has the wrong number of points"
        quit 1
      end
      let io = (i(vfoldp) - i(vfoldn)) / 2
      let base = mean(io * sin(v(theta)))
      let third = mean(io * sin(3 * v(theta)))
      let hd3_dbc = 20 * log10(abs(third) / abs(base))
      echo "quad_case$&case = width_um $widthum tail_ua $tailua offset_mv $offsetmv gm_us $gmtext hd3_dbc $&hd3_dbc"
    end
  end
end

.endc
.end
