* shrewchop top level
.subckt shrewchop inp inn clk pd hc0 hc1 hc2 hc3 vref out ready vdd vss

* analog channel
xchannel inp inn clk pd hold vref out phi vdd vss channel

* wake-up sequencer at the chop rate
xsequencer phi pd hc0 hc1 hc2 hc3 hold ready vdd vss sequencer

.ends
