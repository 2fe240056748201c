Waitra cmfb_spread: common-mode output-branch current of the ota under mismatch
* ------------------------------------------------------------------------------------------------
* cmfb_spread.sp: ota output-branch current spread for the cmfb range
* ------------------------------------------------------------------------------------------------
* Needs a mismatch header (python3 -m waitra.corner CORNER --seed 1 > corner.spice), in which
* every instance below takes its own draw. Without one the spread is zero and no figure is printed.
.include corner.spice
.include cells/ota.sp

* ------------------------------------------------------------------------------------------------
* One ota, outputs held at vcm by the bench
* ------------------------------------------------------------------------------------------------
* The current into the two output sources is the branch error that the node's cmfb must take up.
* cmc is shared, so the sinks count with their own mismatch.
.subckt branch outp outn vb cmc vcm vdd
ib        vdd    ib     10u
xota      vcm    vcm    outp   outn   vb     cmc    ib     vdd    0      ota
.ends branch

* ------------------------------------------------------------------------------------------------
* Supplies and 40 samples
* ------------------------------------------------------------------------------------------------
vdd       vdd    0      {vdd}
vcmsrc    vcm    0      1.0
vvb       vb     0      0.4777
vcmc      cmc    0      0.8

xb1      outp1    outn1    vb     cmc    vcm    vdd    branch
vp1      outp1    vcm    0
vn1      outn1    vcm    0
xb2      outp2    outn2    vb     cmc    vcm    vdd    branch
vp2      outp2    vcm    0
vn2      outn2    vcm    0
xb3      outp3    outn3    vb     cmc    vcm    vdd    branch
vp3      outp3    vcm    0
vn3      outn3    vcm    0
xb4      outp4    outn4    vb     cmc    vcm    vdd    branch
vp4      outp4    vcm    0
vn4      outn4    vcm    0
xb5      outp5    outn5    vb     cmc    vcm    vdd    branch
vp5      outp5    vcm    0
vn5      outn5    vcm    0
xb6      outp6    outn6    vb     cmc    vcm    vdd    branch
vp6      outp6    vcm    0
vn6      outn6    vcm    0
xb7      outp7    outn7    vb     cmc    vcm    vdd    branch
vp7      outp7    vcm    0
vn7      outn7    vcm    0
xb8      outp8    outn8    vb     cmc    vcm    vdd    branch
vp8      outp8    vcm    0
vn8      outn8    vcm    0
xb9      outp9    outn9    vb     cmc    vcm    vdd    branch
vp9      outp9    vcm    0
vn9      outn9    vcm    0
xb10     outp10   outn10   vb     cmc    vcm    vdd    branch
vp10     outp10   vcm    0
vn10     outn10   vcm    0
xb11     outp11   outn11   vb     cmc    vcm    vdd    branch
vp11     outp11   vcm    0
vn11     outn11   vcm    0
xb12     outp12   outn12   vb     cmc    vcm    vdd    branch
vp12     outp12   vcm    0
vn12     outn12   vcm    0
xb13     outp13   outn13   vb     cmc    vcm    vdd    branch
vp13     outp13   vcm    0
vn13     outn13   vcm    0
xb14     outp14   outn14   vb     cmc    vcm    vdd    branch
vp14     outp14   vcm    0
vn14     outn14   vcm    0
xb15     outp15   outn15   vb     cmc    vcm    vdd    branch
vp15     outp15   vcm    0
vn15     outn15   vcm    0
xb16     outp16   outn16   vb     cmc    vcm    vdd    branch
vp16     outp16   vcm    0
vn16     outn16   vcm    0
xb17     outp17   outn17   vb     cmc    vcm    vdd    branch
vp17     outp17   vcm    0
vn17     outn17   vcm    0
xb18     outp18   outn18   vb     cmc    vcm    vdd    branch
vp18     outp18   vcm    0
vn18     outn18   vcm    0
xb19     outp19   outn19   vb     cmc    vcm    vdd    branch
vp19     outp19   vcm    0
vn19     outn19   vcm    0
xb20     outp20   outn20   vb     cmc    vcm    vdd    branch
vp20     outp20   vcm    0
vn20     outn20   vcm    0
xb21     outp21   outn21   vb     cmc    vcm    vdd    branch
vp21     outp21   vcm    0
vn21     outn21   vcm    0
xb22     outp22   outn22   vb     cmc    vcm    vdd    branch
vp22     outp22   vcm    0
vn22     outn22   vcm    0
xb23     outp23   outn23   vb     cmc    vcm    vdd    branch
vp23     outp23   vcm    0
vn23     outn23   vcm    0
xb24     outp24   outn24   vb     cmc    vcm    vdd    branch
vp24     outp24   vcm    0
vn24     outn24   vcm    0
xb25     outp25   outn25   vb     cmc    vcm    vdd    branch
vp25     outp25   vcm    0
vn25     outn25   vcm    0
xb26     outp26   outn26   vb     cmc    vcm    vdd    branch
vp26     outp26   vcm    0
vn26     outn26   vcm    0
xb27     outp27   outn27   vb     cmc    vcm    vdd    branch
vp27     outp27   vcm    0
vn27     outn27   vcm    0
xb28     outp28   outn28   vb     cmc    vcm    vdd    branch
vp28     outp28   vcm    0
vn28     outn28   vcm    0
xb29     outp29   outn29   vb     cmc    vcm    vdd    branch
vp29     outp29   vcm    0
vn29     outn29   vcm    0
xb30     outp30   outn30   vb     cmc    vcm    vdd    branch
vp30     outp30   vcm    0
vn30     outn30   vcm    0
xb31     outp31   outn31   vb     cmc    vcm    vdd    branch
vp31     outp31   vcm    0
vn31     outn31   vcm    0
xb32     outp32   outn32   vb     cmc    vcm    vdd    branch
vp32     outp32   vcm    0
vn32     outn32   vcm    0
xb33     outp33   outn33   vb     cmc    vcm    vdd    branch
vp33     outp33   vcm    0
vn33     outn33   vcm    0
xb34     outp34   outn34   vb     cmc    vcm    vdd    branch
vp34     outp34   vcm    0
vn34     outn34   vcm    0
xb35     outp35   outn35   vb     cmc    vcm    vdd    branch
vp35     outp35   vcm    0
vn35     outn35   vcm    0
xb36     outp36   outn36   vb     cmc    vcm    vdd    branch
vp36     outp36   vcm    0
vn36     outn36   vcm    0
xb37     outp37   outn37   vb     cmc    vcm    vdd    branch
vp37     outp37   vcm    0
vn37     outn37   vcm    0
xb38     outp38   outn38   vb     cmc    vcm    vdd    branch
vp38     outp38   vcm    0
vn38     outn38   vcm    0
xb39     outp39   outn39   vb     cmc    vcm    vdd    branch
vp39     outp39   vcm    0
vn39     outn39   vcm    0
xb40     outp40   outn40   vb     cmc    vcm    vdd    branch
vp40     outp40   vcm    0
vn40     outn40   vcm    0

.control
set num_threads=1

* ---- cmc at which the mean branch error is zero ----
dc vcmc 0.5 1.3 0.01
let total = 0*v(cmc)
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40
  let total = total + i(vp$k) + i(vn$k)
end
let mean_ua = total/80*1e6
let cmc_v = -1
meas dc cmc_v when mean_ua = 0
if cmc_v < 0
  echo "cmfb_spread: no cmc balances the mean branch current, no figure"
  quit
end
alter vcmc dc = $&cmc_v
op

* ---- common-mode branch error of each sample, uA a side ----
let errors = vector(40)
let index = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40
  let errors[index] = (i(vp$k) + i(vn$k))/2*1e6
  let index = index + 1
end
let centre = mean(errors)
let branch_sigma_ua = sqrt(mean((errors - centre)^2))
let branch_worst_ua = vecmax(abs(errors - centre))
print errors
if branch_sigma_ua < 1e-3
  echo "cmfb_spread: no spread, the header holds no mismatch models; no figure"
  quit
end
print cmc_v
print branch_sigma_ua
print branch_worst_ua
.endc
.end
