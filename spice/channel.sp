* shrewchop channel
.subckt channel inp inn clk pd hold vref out phi vdd vss

* bias and chop phases
xbias pd ib_in ib_fb ib_fc ib_cm ib_gm1 ib_gm2 vcref vdd vss bias
xclock clk pd phi phib vdd vss clkgen

* amplifier and filter
xamp inp inn phi phib pd ib_in ib_fb ib_fc ib_cm outp outn vdd vss cfia
xfilter outp outn vref hold out ib_gm1 ib_gm2 vcref vdd vss filter

.ends
