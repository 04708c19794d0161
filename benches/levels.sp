levels: channel operating point at full scale, clock stopped
.include spice/cfia.sp
.include spice/filter.sp
.include spice/clkgen.sp
.include spice/channel.sp

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* thermopile at 0.3 V with +2 mV across it
vcm cm 0 0.3
vdp tp cm 1m
vdn cm tn 1m
rsp tp inp 40k
rsn tn inn 40k

* clock stopped low, pd released at 2 us, hold low
* The pd pulse presets both retiming flops, so phi rests low and phib high.
vclk clk_src 0 0
rclk clk_src clk 50
vpd pd_src 0 pwl(0 {vdd} 2u {vdd} 2.002u 0)
rpd pd_src pd 1k
vhold hold_src 0 0
rhold hold_src hold 1k
vref vref_src 0 0.35
rref vref_src vref 100

xdut inp inn clk pd hold vref out phi vdd vss channel
cload out 0 5p

.control
set num_threads=1

* Settle bias, amplifier and filter
* The filter starts from its power-down state and needs about 1 ms at ss. Gear
* integration is used because trapezoidal steps leave a 0.5 mV ringing on the
* buffer nodes that would corrupt the last-point sample.
option method=gear
tran 1u 1.5m
meas tran out_early find v(out) at=1.3m
meas tran out_late find v(out) at=1.5m
let out_drift_mv = 1000*abs(out_late - out_early)
print out_drift_mv

* Sample every level at the last point
let last = length(time) - 1

* Thermopile inputs and R1 ends
let inp_v = (v(inp))[last]
print inp_v
let inn_v = (v(inn))[last]
print inn_v
let r1a_v = (v(xdut.xamp.r1a))[last]
print r1a_v
let r1b_v = (v(xdut.xamp.r1b))[last]
print r1b_v

* Input buffer tails and pass gates
let bufin_taila_v = (v(xdut.xamp.xbufin.taila))[last]
print bufin_taila_v
let bufin_tailb_v = (v(xdut.xamp.xbufin.tailb))[last]
print bufin_tailb_v
let bufin_gatea_v = (v(xdut.xamp.xbufin.gatea))[last]
print bufin_gatea_v
let bufin_gateb_v = (v(xdut.xamp.xbufin.gateb))[last]
print bufin_gateb_v

* Summing nodes
let xp_v = (v(xdut.xamp.xp))[last]
print xp_v
let xn_v = (v(xdut.xamp.xn))[last]
print xn_v

* Amplifier outputs and common mode
let outp_v = (v(xdut.outp))[last]
print outp_v
let outn_v = (v(xdut.outn))[last]
print outn_v
let vocm_v = (v(xdut.xamp.xcm.vocm))[last]
print vocm_v
let sense_v = (v(xdut.xamp.r2c))[last]
print sense_v
let cm_error_mv = 1000*(sense_v - vocm_v)
print cm_error_mv
let cm_trim_v = (v(xdut.xamp.xcm.vi))[last]
print cm_trim_v

* Feedback buffer tails
let buffb_taila_v = (v(xdut.xamp.xbuffb.taila))[last]
print buffb_taila_v
let buffb_tailb_v = (v(xdut.xamp.xbuffb.tailb))[last]
print buffb_tailb_v

* Filter gates and output
let vref_v = (v(vref))[last]
print vref_v
let filter_p_v = (v(xdut.xfilter.p))[last]
print filter_p_v
let filter_a_v = (v(xdut.xfilter.a))[last]
print filter_a_v
let out_v = (v(out))[last]
print out_v

* Triode drains and VC
let gm1_da_v = (v(xdut.xfilter.xgm1.da))[last]
print gm1_da_v
let gm1_db_v = (v(xdut.xfilter.xgm1.db))[last]
print gm1_db_v
let gm2_da_v = (v(xdut.xfilter.xgm2.da))[last]
print gm2_da_v
let gm2_db_v = (v(xdut.xfilter.xgm2.db))[last]
print gm2_db_v
let vcref_v = (v(xdut.vcref))[last]
print vcref_v
let vtr_v = (v(xdut.xfilter.vtr))[last]
print vtr_v
let vc_v = (v(xdut.xfilter.vtr) - v(xdut.vcref))[last]
print vc_v

* Chop phase
let phi_v = (v(phi))[last]
print phi_v

* Saturation margins, vds - vdsat in mV
* Bias
let sat_bias_mp2_mv = 1000*(abs(@m.xdut.xbias.xmp2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xbias.xmp2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
print sat_bias_mp2_mv
let sat_bias_mn1_mv = 1000*(abs(@m.xdut.xbias.xmn1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbias.xmn1.msky130_fd_pr__nfet_01v8[vdsat]))
print sat_bias_mn1_mv
let sat_bias_mn3_mv = 1000*(abs(@m.xdut.xbias.xmn3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbias.xmn3.msky130_fd_pr__nfet_01v8[vdsat]))
print sat_bias_mn3_mv
let sat_bias_mo1_mv = 1000*(abs(@m.xdut.xbias.xmo1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xbias.xmo1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
print sat_bias_mo1_mv
let sat_bias_mo2_mv = 1000*(abs(@m.xdut.xbias.xmo2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xbias.xmo2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
print sat_bias_mo2_mv
let sat_bias_mo3_mv = 1000*(abs(@m.xdut.xbias.xmo3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xbias.xmo3.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
print sat_bias_mo3_mv
let sat_bias_mo4_mv = 1000*(abs(@m.xdut.xbias.xmo4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xbias.xmo4.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
print sat_bias_mo4_mv
let sat_bias_mo5_mv = 1000*(abs(@m.xdut.xbias.xmo5.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xbias.xmo5.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
print sat_bias_mo5_mv
let sat_bias_mo6_mv = 1000*(abs(@m.xdut.xbias.xmo6.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xbias.xmo6.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
print sat_bias_mo6_mv
* Input buffer
let sat_bufin_mta_mv = 1000*(abs(@m.xdut.xamp.xbufin.xmta.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xamp.xbufin.xmta.msky130_fd_pr__pfet_01v8[vdsat]))
print sat_bufin_mta_mv
let sat_bufin_mtb_mv = 1000*(abs(@m.xdut.xamp.xbufin.xmtb.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xamp.xbufin.xmtb.msky130_fd_pr__pfet_01v8[vdsat]))
print sat_bufin_mtb_mv
let sat_bufin_mia1_mv = 1000*(abs(@m.xdut.xamp.xbufin.xmia1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xamp.xbufin.xmia1.msky130_fd_pr__pfet_01v8[vdsat]))
print sat_bufin_mia1_mv
let sat_bufin_mia2_mv = 1000*(abs(@m.xdut.xamp.xbufin.xmia2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xamp.xbufin.xmia2.msky130_fd_pr__pfet_01v8[vdsat]))
print sat_bufin_mia2_mv
let sat_bufin_mib1_mv = 1000*(abs(@m.xdut.xamp.xbufin.xmib1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xamp.xbufin.xmib1.msky130_fd_pr__pfet_01v8[vdsat]))
print sat_bufin_mib1_mv
let sat_bufin_mib2_mv = 1000*(abs(@m.xdut.xamp.xbufin.xmib2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xamp.xbufin.xmib2.msky130_fd_pr__pfet_01v8[vdsat]))
print sat_bufin_mib2_mv
let sat_bufin_mfa_mv = 1000*(abs(@m.xdut.xamp.xbufin.xmfa.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xamp.xbufin.xmfa.msky130_fd_pr__pfet_01v8[vdsat]))
print sat_bufin_mfa_mv
let sat_bufin_mfb_mv = 1000*(abs(@m.xdut.xamp.xbufin.xmfb.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xamp.xbufin.xmfb.msky130_fd_pr__pfet_01v8[vdsat]))
print sat_bufin_mfb_mv
let sat_bufin_mla2_mv = 1000*(abs(@m.xdut.xamp.xbufin.xmla2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xamp.xbufin.xmla2.msky130_fd_pr__nfet_01v8[vdsat]))
print sat_bufin_mla2_mv
let sat_bufin_mlb2_mv = 1000*(abs(@m.xdut.xamp.xbufin.xmlb2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xamp.xbufin.xmlb2.msky130_fd_pr__nfet_01v8[vdsat]))
print sat_bufin_mlb2_mv
let sat_bufin_mda_mv = 1000*(abs(@m.xdut.xamp.xbufin.xmda.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xamp.xbufin.xmda.msky130_fd_pr__nfet_01v8[vdsat]))
print sat_bufin_mda_mv
let sat_bufin_mdb_mv = 1000*(abs(@m.xdut.xamp.xbufin.xmdb.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xamp.xbufin.xmdb.msky130_fd_pr__nfet_01v8[vdsat]))
print sat_bufin_mdb_mv
let sat_bufin_msa_mv = 1000*(abs(@m.xdut.xamp.xbufin.xmsa.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xamp.xbufin.xmsa.msky130_fd_pr__nfet_01v8[vdsat]))
print sat_bufin_msa_mv
let sat_bufin_msb_mv = 1000*(abs(@m.xdut.xamp.xbufin.xmsb.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xamp.xbufin.xmsb.msky130_fd_pr__nfet_01v8[vdsat]))
print sat_bufin_msb_mv
let sat_bufin_mpa_mv = 1000*(abs(@m.xdut.xamp.xbufin.xmpa.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xamp.xbufin.xmpa.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
print sat_bufin_mpa_mv
let sat_bufin_mpb_mv = 1000*(abs(@m.xdut.xamp.xbufin.xmpb.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xamp.xbufin.xmpb.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
print sat_bufin_mpb_mv
* Feedback buffer
let sat_buffb_mta_mv = 1000*(abs(@m.xdut.xamp.xbuffb.xmta.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xamp.xbuffb.xmta.msky130_fd_pr__pfet_01v8[vdsat]))
print sat_buffb_mta_mv
let sat_buffb_mtb_mv = 1000*(abs(@m.xdut.xamp.xbuffb.xmtb.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xamp.xbuffb.xmtb.msky130_fd_pr__pfet_01v8[vdsat]))
print sat_buffb_mtb_mv
let sat_buffb_mfa_mv = 1000*(abs(@m.xdut.xamp.xbuffb.xmfa.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xamp.xbuffb.xmfa.msky130_fd_pr__pfet_01v8[vdsat]))
print sat_buffb_mfa_mv
let sat_buffb_mfb_mv = 1000*(abs(@m.xdut.xamp.xbuffb.xmfb.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xamp.xbuffb.xmfb.msky130_fd_pr__pfet_01v8[vdsat]))
print sat_buffb_mfb_mv
let sat_buffb_mia1_mv = 1000*(abs(@m.xdut.xamp.xbuffb.xmia1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xamp.xbuffb.xmia1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
print sat_buffb_mia1_mv
let sat_buffb_mia2_mv = 1000*(abs(@m.xdut.xamp.xbuffb.xmia2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xamp.xbuffb.xmia2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
print sat_buffb_mia2_mv
let sat_buffb_mib1_mv = 1000*(abs(@m.xdut.xamp.xbuffb.xmib1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xamp.xbuffb.xmib1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
print sat_buffb_mib1_mv
let sat_buffb_mib2_mv = 1000*(abs(@m.xdut.xamp.xbuffb.xmib2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xamp.xbuffb.xmib2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
print sat_buffb_mib2_mv
let sat_buffb_mla2_mv = 1000*(abs(@m.xdut.xamp.xbuffb.xmla2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xamp.xbuffb.xmla2.msky130_fd_pr__nfet_01v8[vdsat]))
print sat_buffb_mla2_mv
let sat_buffb_mlb2_mv = 1000*(abs(@m.xdut.xamp.xbuffb.xmlb2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xamp.xbuffb.xmlb2.msky130_fd_pr__nfet_01v8[vdsat]))
print sat_buffb_mlb2_mv
let sat_buffb_mda_mv = 1000*(abs(@m.xdut.xamp.xbuffb.xmda.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xamp.xbuffb.xmda.msky130_fd_pr__nfet_01v8[vdsat]))
print sat_buffb_mda_mv
let sat_buffb_mdb_mv = 1000*(abs(@m.xdut.xamp.xbuffb.xmdb.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xamp.xbuffb.xmdb.msky130_fd_pr__nfet_01v8[vdsat]))
print sat_buffb_mdb_mv
let sat_buffb_msa_mv = 1000*(abs(@m.xdut.xamp.xbuffb.xmsa.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xamp.xbuffb.xmsa.msky130_fd_pr__nfet_01v8[vdsat]))
print sat_buffb_msa_mv
let sat_buffb_msb_mv = 1000*(abs(@m.xdut.xamp.xbuffb.xmsb.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xamp.xbuffb.xmsb.msky130_fd_pr__nfet_01v8[vdsat]))
print sat_buffb_msb_mv
let sat_buffb_mpa_mv = 1000*(abs(@m.xdut.xamp.xbuffb.xmpa.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xamp.xbuffb.xmpa.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
print sat_buffb_mpa_mv
let sat_buffb_mpb_mv = 1000*(abs(@m.xdut.xamp.xbuffb.xmpb.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xamp.xbuffb.xmpb.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
print sat_buffb_mpb_mv
let sat_buffb_mca_mv = 1000*(abs(@m.xdut.xamp.xbuffb.xmca.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xamp.xbuffb.xmca.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
print sat_buffb_mca_mv
let sat_buffb_mcb_mv = 1000*(abs(@m.xdut.xamp.xbuffb.xmcb.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xamp.xbuffb.xmcb.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
print sat_buffb_mcb_mv
* Output stage
let sat_fc_mtp_mv = 1000*(abs(@m.xdut.xamp.xout.xmtp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xamp.xout.xmtp.msky130_fd_pr__pfet_01v8[vdsat]))
print sat_fc_mtp_mv
let sat_fc_mtn_mv = 1000*(abs(@m.xdut.xamp.xout.xmtn.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xamp.xout.xmtn.msky130_fd_pr__pfet_01v8[vdsat]))
print sat_fc_mtn_mv
let sat_fc_mcp_mv = 1000*(abs(@m.xdut.xamp.xout.xmcp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xamp.xout.xmcp.msky130_fd_pr__pfet_01v8[vdsat]))
print sat_fc_mcp_mv
let sat_fc_mcn_mv = 1000*(abs(@m.xdut.xamp.xout.xmcn.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xamp.xout.xmcn.msky130_fd_pr__pfet_01v8[vdsat]))
print sat_fc_mcn_mv
let sat_fc_mnp_mv = 1000*(abs(@m.xdut.xamp.xout.xmnp.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xamp.xout.xmnp.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
print sat_fc_mnp_mv
let sat_fc_mnn_mv = 1000*(abs(@m.xdut.xamp.xout.xmnn.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xamp.xout.xmnn.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
print sat_fc_mnn_mv
let sat_fc_mfp_mv = 1000*(abs(@m.xdut.xamp.xout.xmfp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xamp.xout.xmfp.msky130_fd_pr__nfet_01v8[vdsat]))
print sat_fc_mfp_mv
let sat_fc_mfn_mv = 1000*(abs(@m.xdut.xamp.xout.xmfn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xamp.xout.xmfn.msky130_fd_pr__nfet_01v8[vdsat]))
print sat_fc_mfn_mv
let sat_fc_mkp_mv = 1000*(abs(@m.xdut.xamp.xout.xmkp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xamp.xout.xmkp.msky130_fd_pr__nfet_01v8[vdsat]))
print sat_fc_mkp_mv
let sat_fc_mkn_mv = 1000*(abs(@m.xdut.xamp.xout.xmkn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xamp.xout.xmkn.msky130_fd_pr__nfet_01v8[vdsat]))
print sat_fc_mkn_mv
* Common-mode amplifier
let sat_cmfb_mt_mv = 1000*(abs(@m.xdut.xamp.xcm.xmt.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xamp.xcm.xmt.msky130_fd_pr__pfet_01v8[vdsat]))
print sat_cmfb_mt_mv
let sat_cmfb_mi1_mv = 1000*(abs(@m.xdut.xamp.xcm.xmi1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xamp.xcm.xmi1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
print sat_cmfb_mi1_mv
let sat_cmfb_mi2_mv = 1000*(abs(@m.xdut.xamp.xcm.xmi2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xamp.xcm.xmi2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
print sat_cmfb_mi2_mv
* gm4 number 1
let sat_gm1_mpa_mv = 1000*(abs(@m.xdut.xfilter.xgm1.xcore.xmpa.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xfilter.xgm1.xcore.xmpa.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
print sat_gm1_mpa_mv
let sat_gm1_mpb_mv = 1000*(abs(@m.xdut.xfilter.xgm1.xcore.xmpb.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xfilter.xgm1.xcore.xmpb.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
print sat_gm1_mpb_mv
let sat_gm1_mm1_mv = 1000*(abs(@m.xdut.xfilter.xgm1.xcore.xmm1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xfilter.xgm1.xcore.xmm1.msky130_fd_pr__nfet_01v8[vdsat]))
print sat_gm1_mm1_mv
let sat_gm1_mm2_mv = 1000*(abs(@m.xdut.xfilter.xgm1.xcore.xmm2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xfilter.xgm1.xcore.xmm2.msky130_fd_pr__nfet_01v8[vdsat]))
print sat_gm1_mm2_mv
let sat_gm1_mm3_mv = 1000*(abs(@m.xdut.xfilter.xgm1.xcore.xmm3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xfilter.xgm1.xcore.xmm3.msky130_fd_pr__nfet_01v8[vdsat]))
print sat_gm1_mm3_mv
let sat_gm1_mm4_mv = 1000*(abs(@m.xdut.xfilter.xgm1.xcore.xmm4.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xfilter.xgm1.xcore.xmm4.msky130_fd_pr__nfet_01v8[vdsat]))
print sat_gm1_mm4_mv
let sat_gm1_mb2_mv = 1000*(abs(@m.xdut.xfilter.xgm1.xcore.xmb2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xfilter.xgm1.xcore.xmb2.msky130_fd_pr__nfet_01v8[vdsat]))
print sat_gm1_mb2_mv
let sat_gm1_mb4_mv = 1000*(abs(@m.xdut.xfilter.xgm1.xcore.xmb4.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xfilter.xgm1.xcore.xmb4.msky130_fd_pr__pfet_01v8[vdsat]))
print sat_gm1_mb4_mv
let sat_gm1_mb6_mv = 1000*(abs(@m.xdut.xfilter.xgm1.xcore.xmb6.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xfilter.xgm1.xcore.xmb6.msky130_fd_pr__pfet_01v8[vdsat]))
print sat_gm1_mb6_mv
* gm4 number 1, holding amplifier a
let sat_gm1ha_mt_mv = 1000*(abs(@m.xdut.xfilter.xgm1.xha.xmt.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xfilter.xgm1.xha.xmt.msky130_fd_pr__nfet_01v8[vdsat]))
print sat_gm1ha_mt_mv
let sat_gm1ha_m1_mv = 1000*(abs(@m.xdut.xfilter.xgm1.xha.xm1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xfilter.xgm1.xha.xm1.msky130_fd_pr__nfet_01v8[vdsat]))
print sat_gm1ha_m1_mv
let sat_gm1ha_m2_mv = 1000*(abs(@m.xdut.xfilter.xgm1.xha.xm2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xfilter.xgm1.xha.xm2.msky130_fd_pr__nfet_01v8[vdsat]))
print sat_gm1ha_m2_mv
let sat_gm1ha_m8_mv = 1000*(abs(@m.xdut.xfilter.xgm1.xha.xm8.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xfilter.xgm1.xha.xm8.msky130_fd_pr__nfet_01v8[vdsat]))
print sat_gm1ha_m8_mv
let sat_gm1ha_m3_mv = 1000*(abs(@m.xdut.xfilter.xgm1.xha.xm3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xfilter.xgm1.xha.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
print sat_gm1ha_m3_mv
let sat_gm1ha_m4_mv = 1000*(abs(@m.xdut.xfilter.xgm1.xha.xm4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xfilter.xgm1.xha.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
print sat_gm1ha_m4_mv
* gm4 number 1, holding amplifier b
let sat_gm1hb_mt_mv = 1000*(abs(@m.xdut.xfilter.xgm1.xhb.xmt.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xfilter.xgm1.xhb.xmt.msky130_fd_pr__nfet_01v8[vdsat]))
print sat_gm1hb_mt_mv
let sat_gm1hb_m1_mv = 1000*(abs(@m.xdut.xfilter.xgm1.xhb.xm1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xfilter.xgm1.xhb.xm1.msky130_fd_pr__nfet_01v8[vdsat]))
print sat_gm1hb_m1_mv
let sat_gm1hb_m2_mv = 1000*(abs(@m.xdut.xfilter.xgm1.xhb.xm2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xfilter.xgm1.xhb.xm2.msky130_fd_pr__nfet_01v8[vdsat]))
print sat_gm1hb_m2_mv
let sat_gm1hb_m8_mv = 1000*(abs(@m.xdut.xfilter.xgm1.xhb.xm8.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xfilter.xgm1.xhb.xm8.msky130_fd_pr__nfet_01v8[vdsat]))
print sat_gm1hb_m8_mv
let sat_gm1hb_m3_mv = 1000*(abs(@m.xdut.xfilter.xgm1.xhb.xm3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xfilter.xgm1.xhb.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
print sat_gm1hb_m3_mv
let sat_gm1hb_m4_mv = 1000*(abs(@m.xdut.xfilter.xgm1.xhb.xm4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xfilter.xgm1.xhb.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
print sat_gm1hb_m4_mv
* gm4 number 2
let sat_gm2_mpa_mv = 1000*(abs(@m.xdut.xfilter.xgm2.xcore.xmpa.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xfilter.xgm2.xcore.xmpa.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
print sat_gm2_mpa_mv
let sat_gm2_mpb_mv = 1000*(abs(@m.xdut.xfilter.xgm2.xcore.xmpb.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xfilter.xgm2.xcore.xmpb.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
print sat_gm2_mpb_mv
let sat_gm2_mm1_mv = 1000*(abs(@m.xdut.xfilter.xgm2.xcore.xmm1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xfilter.xgm2.xcore.xmm1.msky130_fd_pr__nfet_01v8[vdsat]))
print sat_gm2_mm1_mv
let sat_gm2_mm2_mv = 1000*(abs(@m.xdut.xfilter.xgm2.xcore.xmm2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xfilter.xgm2.xcore.xmm2.msky130_fd_pr__nfet_01v8[vdsat]))
print sat_gm2_mm2_mv
let sat_gm2_mm3_mv = 1000*(abs(@m.xdut.xfilter.xgm2.xcore.xmm3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xfilter.xgm2.xcore.xmm3.msky130_fd_pr__nfet_01v8[vdsat]))
print sat_gm2_mm3_mv
let sat_gm2_mm4_mv = 1000*(abs(@m.xdut.xfilter.xgm2.xcore.xmm4.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xfilter.xgm2.xcore.xmm4.msky130_fd_pr__nfet_01v8[vdsat]))
print sat_gm2_mm4_mv
let sat_gm2_mb2_mv = 1000*(abs(@m.xdut.xfilter.xgm2.xcore.xmb2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xfilter.xgm2.xcore.xmb2.msky130_fd_pr__nfet_01v8[vdsat]))
print sat_gm2_mb2_mv
let sat_gm2_mb4_mv = 1000*(abs(@m.xdut.xfilter.xgm2.xcore.xmb4.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xfilter.xgm2.xcore.xmb4.msky130_fd_pr__pfet_01v8[vdsat]))
print sat_gm2_mb4_mv
let sat_gm2_mb6_mv = 1000*(abs(@m.xdut.xfilter.xgm2.xcore.xmb6.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xfilter.xgm2.xcore.xmb6.msky130_fd_pr__pfet_01v8[vdsat]))
print sat_gm2_mb6_mv
* gm4 number 2, holding amplifier a
let sat_gm2ha_mt_mv = 1000*(abs(@m.xdut.xfilter.xgm2.xha.xmt.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xfilter.xgm2.xha.xmt.msky130_fd_pr__nfet_01v8[vdsat]))
print sat_gm2ha_mt_mv
let sat_gm2ha_m1_mv = 1000*(abs(@m.xdut.xfilter.xgm2.xha.xm1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xfilter.xgm2.xha.xm1.msky130_fd_pr__nfet_01v8[vdsat]))
print sat_gm2ha_m1_mv
let sat_gm2ha_m2_mv = 1000*(abs(@m.xdut.xfilter.xgm2.xha.xm2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xfilter.xgm2.xha.xm2.msky130_fd_pr__nfet_01v8[vdsat]))
print sat_gm2ha_m2_mv
let sat_gm2ha_m8_mv = 1000*(abs(@m.xdut.xfilter.xgm2.xha.xm8.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xfilter.xgm2.xha.xm8.msky130_fd_pr__nfet_01v8[vdsat]))
print sat_gm2ha_m8_mv
let sat_gm2ha_m3_mv = 1000*(abs(@m.xdut.xfilter.xgm2.xha.xm3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xfilter.xgm2.xha.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
print sat_gm2ha_m3_mv
let sat_gm2ha_m4_mv = 1000*(abs(@m.xdut.xfilter.xgm2.xha.xm4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xfilter.xgm2.xha.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
print sat_gm2ha_m4_mv
* gm4 number 2, holding amplifier b
let sat_gm2hb_mt_mv = 1000*(abs(@m.xdut.xfilter.xgm2.xhb.xmt.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xfilter.xgm2.xhb.xmt.msky130_fd_pr__nfet_01v8[vdsat]))
print sat_gm2hb_mt_mv
let sat_gm2hb_m1_mv = 1000*(abs(@m.xdut.xfilter.xgm2.xhb.xm1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xfilter.xgm2.xhb.xm1.msky130_fd_pr__nfet_01v8[vdsat]))
print sat_gm2hb_m1_mv
let sat_gm2hb_m2_mv = 1000*(abs(@m.xdut.xfilter.xgm2.xhb.xm2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xfilter.xgm2.xhb.xm2.msky130_fd_pr__nfet_01v8[vdsat]))
print sat_gm2hb_m2_mv
let sat_gm2hb_m8_mv = 1000*(abs(@m.xdut.xfilter.xgm2.xhb.xm8.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xfilter.xgm2.xhb.xm8.msky130_fd_pr__nfet_01v8[vdsat]))
print sat_gm2hb_m8_mv
let sat_gm2hb_m3_mv = 1000*(abs(@m.xdut.xfilter.xgm2.xhb.xm3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xfilter.xgm2.xhb.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
print sat_gm2hb_m3_mv
let sat_gm2hb_m4_mv = 1000*(abs(@m.xdut.xfilter.xgm2.xhb.xm4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xfilter.xgm2.xhb.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
print sat_gm2hb_m4_mv

* Translator
let sat_shift_mt1a_mv = 1000*(abs(@m.xdut.xfilter.xshift.xmt1a.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xfilter.xshift.xmt1a.msky130_fd_pr__pfet_01v8[vdsat]))
print sat_shift_mt1a_mv
let sat_shift_mt1b_mv = 1000*(abs(@m.xdut.xfilter.xshift.xmt1b.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xfilter.xshift.xmt1b.msky130_fd_pr__pfet_01v8[vdsat]))
print sat_shift_mt1b_mv
let sat_shift_mt2a_mv = 1000*(abs(@m.xdut.xfilter.xshift.xmt2a.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xfilter.xshift.xmt2a.msky130_fd_pr__pfet_01v8[vdsat]))
print sat_shift_mt2a_mv
let sat_shift_mt2b_mv = 1000*(abs(@m.xdut.xfilter.xshift.xmt2b.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xfilter.xshift.xmt2b.msky130_fd_pr__pfet_01v8[vdsat]))
print sat_shift_mt2b_mv
let sat_shift_m1a_mv = 1000*(abs(@m.xdut.xfilter.xshift.xm1a.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xfilter.xshift.xm1a.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
print sat_shift_m1a_mv
let sat_shift_m1b_mv = 1000*(abs(@m.xdut.xfilter.xshift.xm1b.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xfilter.xshift.xm1b.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
print sat_shift_m1b_mv
let sat_shift_m2a_mv = 1000*(abs(@m.xdut.xfilter.xshift.xm2a.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xfilter.xshift.xm2a.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
print sat_shift_m2a_mv
let sat_shift_m2b_mv = 1000*(abs(@m.xdut.xfilter.xshift.xm2b.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xfilter.xshift.xm2b.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
print sat_shift_m2b_mv
let sat_shift_msa_mv = 1000*(abs(@m.xdut.xfilter.xshift.xmsa.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xfilter.xshift.xmsa.msky130_fd_pr__nfet_01v8[vdsat]))
print sat_shift_msa_mv
let sat_shift_msb_mv = 1000*(abs(@m.xdut.xfilter.xshift.xmsb.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xfilter.xshift.xmsb.msky130_fd_pr__nfet_01v8[vdsat]))
print sat_shift_msb_mv
let sat_shift_mca_mv = 1000*(abs(@m.xdut.xfilter.xshift.xmca.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xfilter.xshift.xmca.msky130_fd_pr__nfet_01v8[vdsat]))
print sat_shift_mca_mv
let sat_shift_mcb_mv = 1000*(abs(@m.xdut.xfilter.xshift.xmcb.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xfilter.xshift.xmcb.msky130_fd_pr__nfet_01v8[vdsat]))
print sat_shift_mcb_mv
let sat_shift_mpb_mv = 1000*(abs(@m.xdut.xfilter.xshift.xmpb.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xfilter.xshift.xmpb.msky130_fd_pr__pfet_01v8[vdsat]))
print sat_shift_mpb_mv
let sat_shift_mp2_mv = 1000*(abs(@m.xdut.xfilter.xshift.xmp2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xfilter.xshift.xmp2.msky130_fd_pr__pfet_01v8[vdsat]))
print sat_shift_mp2_mv
let sat_shift_mn2_mv = 1000*(abs(@m.xdut.xfilter.xshift.xmn2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xfilter.xshift.xmn2.msky130_fd_pr__nfet_01v8[vdsat]))
print sat_shift_mn2_mv
* Common-mode trim
let sat_cmfb_mj1_mv = 1000*(abs(@m.xdut.xamp.xcm.xmj1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xamp.xcm.xmj1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
print sat_cmfb_mj1_mv
let sat_cmfb_mj2_mv = 1000*(abs(@m.xdut.xamp.xcm.xmj2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xamp.xcm.xmj2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
print sat_cmfb_mj2_mv
let sat_cmfb_mk2_mv = 1000*(abs(@m.xdut.xamp.xcm.xmk2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xamp.xcm.xmk2.msky130_fd_pr__nfet_01v8[vdsat]))
print sat_cmfb_mk2_mv
let sat_cmfb_mpi_mv = 1000*(abs(@m.xdut.xamp.xcm.xmpi.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xamp.xcm.xmpi.msky130_fd_pr__pfet_01v8[vdsat]))
print sat_cmfb_mpi_mv

* Triode margins, vgs - vth - vds in mV, on the inner half of each pair
let triode_gm1_mt1b_mv = 1000*(abs(@m.xdut.xfilter.xgm1.xcore.xmt1b.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xdut.xfilter.xgm1.xcore.xmt1b.msky130_fd_pr__pfet_01v8_lvt[vth]) - abs(@m.xdut.xfilter.xgm1.xcore.xmt1b.msky130_fd_pr__pfet_01v8_lvt[vds]))
print triode_gm1_mt1b_mv
let triode_gm1_mt2b_mv = 1000*(abs(@m.xdut.xfilter.xgm1.xcore.xmt2b.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xdut.xfilter.xgm1.xcore.xmt2b.msky130_fd_pr__pfet_01v8_lvt[vth]) - abs(@m.xdut.xfilter.xgm1.xcore.xmt2b.msky130_fd_pr__pfet_01v8_lvt[vds]))
print triode_gm1_mt2b_mv
let triode_gm2_mt1b_mv = 1000*(abs(@m.xdut.xfilter.xgm2.xcore.xmt1b.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xdut.xfilter.xgm2.xcore.xmt1b.msky130_fd_pr__pfet_01v8_lvt[vth]) - abs(@m.xdut.xfilter.xgm2.xcore.xmt1b.msky130_fd_pr__pfet_01v8_lvt[vds]))
print triode_gm2_mt1b_mv
let triode_gm2_mt2b_mv = 1000*(abs(@m.xdut.xfilter.xgm2.xcore.xmt2b.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xdut.xfilter.xgm2.xcore.xmt2b.msky130_fd_pr__pfet_01v8_lvt[vth]) - abs(@m.xdut.xfilter.xgm2.xcore.xmt2b.msky130_fd_pr__pfet_01v8_lvt[vds]))
print triode_gm2_mt2b_mv
let triode_gm2_mt3b_mv = 1000*(abs(@m.xdut.xfilter.xgm2.xcore.xmt3b.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xdut.xfilter.xgm2.xcore.xmt3b.msky130_fd_pr__pfet_01v8_lvt[vth]) - abs(@m.xdut.xfilter.xgm2.xcore.xmt3b.msky130_fd_pr__pfet_01v8_lvt[vds]))
print triode_gm2_mt3b_mv
let triode_gm2_mt4b_mv = 1000*(abs(@m.xdut.xfilter.xgm2.xcore.xmt4b.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xdut.xfilter.xgm2.xcore.xmt4b.msky130_fd_pr__pfet_01v8_lvt[vth]) - abs(@m.xdut.xfilter.xgm2.xcore.xmt4b.msky130_fd_pr__pfet_01v8_lvt[vds]))
print triode_gm2_mt4b_mv
.endc
.end
