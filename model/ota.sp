* ------------------------------------------------------------------------------------------------
* ota.sp: Verilog-A transconductor in the ota's ports
* ------------------------------------------------------------------------------------------------
* The card waitra_ota_fit holds the parameters fitted at the corner (python3 -m waitra.model), and
* the compiled model/ota.va must be loaded first.
.subckt ota inp inn outp outn vb cmc ib vdd vss
nota      inp    inn    outp   outn   vb     cmc    ib     vdd    vss    waitra_ota_fit
.ends ota
