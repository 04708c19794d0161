* Sequencer co-simulated in Icarus

* Run the synthesised netlist with the kit's cell models
* The channel is transistors and the logic is co-simulated from the kit's
* cell models, which takes half the time of the cells as transistors. The
* outputs drive hold and ready through 1 kOhm, as a small cell does, and
* the logic's own supply current (well under 1 uA at 100 kHz) is not in idd.
* spice/shrewchop.sp with the transistor cells runs in the powerdown bench.
alogic_in [phi pd hc0 hc1 hc2 hc3] [phi_d pd_d hc0_d hc1_d hc2_d hc3_d] logic_in
.model logic_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
alogic [phi_d pd_d hc0_d hc1_d hc2_d hc3_d] [hold_d ready_d] sequencer_logic
.model sequencer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/sequencer.vvp"]
alogic_out [hold_d ready_d] [hold_drive ready_drive] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
rhold hold_drive hold 1k
rready ready_drive ready 1k
cready ready 0 10f
