* tco_buf loop gain, tt, 27 C, 1.8 V
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice
* tco_bias: beta-multiplier bias with start-up, written by dancap_sizer
.subckt tco_bias VDD VSS EN IBIAS
XMINVP enb EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMINVN enb EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP1 vp vp VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRREF_1 VDD RREF_1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=7.14
XRREF_2 RREF_1 vr VSS sky130_fd_pr__res_xhigh_po_0p35 l=7.14
XMP2_1 vn vp vr vr sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2_2 vn vp vr vr sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2_3 vn vp vr vr sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2_4 vn vp vr vr sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2 vn vn VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN1 vp vn VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOUT IBIAS vn VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOFFP vp EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOFFN vn enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPULL1 pull1 enb VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPULL2 pull2 enb pull1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPULL3 pull3 enb pull2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPULL4 pull4 enb pull3 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPULL5 pull5 enb pull4 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPULL6 kick enb pull5 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSENSE kick vn VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSTOP kick enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKICK vp kick vn VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends tco_bias

* tco_buf_loop: two-stage unity-gain buffer, written by dancap_sizer
.subckt tco_buf_loop VDD VSS VFB VBUF IBIAS fb
XMBIAS IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTAIL_1 tail IBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTAIL_2 tail IBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTAIL_3 tail IBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTAIL_4 tail IBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTAIL_5 tail IBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTAIL_6 tail IBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTAIL_7 tail IBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTAIL_8 tail IBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLOAD_1 VBUF IBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLOAD_2 VBUF IBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLOAD_3 VBUF IBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLOAD_4 VBUF IBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLOAD_5 VBUF IBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLOAD_6 VBUF IBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLOAD_7 VBUF IBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLOAD_8 VBUF IBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLOAD_9 VBUF IBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLOAD_10 VBUF IBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMINP_1 first VFB tail VDD sky130_fd_pr__pfet_01v8_lvt W=6 L=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMINP_2 first VFB tail VDD sky130_fd_pr__pfet_01v8_lvt W=6 L=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMINP_3 first VFB tail VDD sky130_fd_pr__pfet_01v8_lvt W=6 L=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMINP_4 first VFB tail VDD sky130_fd_pr__pfet_01v8_lvt W=6 L=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMINP_5 first VFB tail VDD sky130_fd_pr__pfet_01v8_lvt W=6 L=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMINP_6 first VFB tail VDD sky130_fd_pr__pfet_01v8_lvt W=6 L=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMINP_7 first VFB tail VDD sky130_fd_pr__pfet_01v8_lvt W=6 L=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMINP_8 first VFB tail VDD sky130_fd_pr__pfet_01v8_lvt W=6 L=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMINN_1 mirror fb tail VDD sky130_fd_pr__pfet_01v8_lvt W=6 L=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMINN_2 mirror fb tail VDD sky130_fd_pr__pfet_01v8_lvt W=6 L=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMINN_3 mirror fb tail VDD sky130_fd_pr__pfet_01v8_lvt W=6 L=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMINN_4 mirror fb tail VDD sky130_fd_pr__pfet_01v8_lvt W=6 L=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMINN_5 mirror fb tail VDD sky130_fd_pr__pfet_01v8_lvt W=6 L=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMINN_6 mirror fb tail VDD sky130_fd_pr__pfet_01v8_lvt W=6 L=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMINN_7 mirror fb tail VDD sky130_fd_pr__pfet_01v8_lvt W=6 L=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMINN_8 mirror fb tail VDD sky130_fd_pr__pfet_01v8_lvt W=6 L=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMMD_1 mirror mirror VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMMD_2 mirror mirror VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMMD_3 mirror mirror VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMMD_4 mirror mirror VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMMO_1 first mirror VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMMO_2 first mirror VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMMO_3 first mirror VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMMO_4 first mirror VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOUT_1 VBUF first VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOUT_2 VBUF first VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOUT_3 VBUF first VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOUT_4 VBUF first VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOUT_5 VBUF first VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOUT_6 VBUF first VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOUT_7 VBUF first VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOUT_8 VBUF first VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRZ_1 first miller VSS sky130_fd_pr__res_xhigh_po_0p35 l=2.39
XCC_1 miller VBUF sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66
.ends tco_buf_loop

.option temp=27
Vdd vdd 0 1.8
Ven en 0 1.8
Vfb vfb 0 0.45007988165680474
Vinj inj 0 0 ac 1
Xbias_source vdd 0 en ibias_source tco_bias
Xbuf_source vdd 0 vfb vbuf_source ibias_source fb_source tco_buf_loop
Lsource vbuf_source fb_source 1e9
Csource fb_source inj 1
* load source
Csourcew vbuf_source 0 3.4999999999999997e-13
Csourcec1 sourcemc1 0 4f
Csources1 sourcems1 0 4f
Xsourcec1 vbuf_source vdd sourcemc1 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
Xsources1 vbuf_source 0 sourcems1 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
Csourcec2 sourcemc2 0 4f
Csources2 sourcems2 0 4f
Xsourcec2 vbuf_source vdd sourcemc2 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
Xsources2 vbuf_source 0 sourcems2 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
Rsourcel1 sourcel1 0 1.6e6
Csourcel1 sourcel1 0 5f
Rsourcel2 sourcel2 vdd 800e3
Csourcel2 sourcel2 0 5f
Rsourcel3 sourcel3 0 800e3
Csourcel3 sourcel3 0 5f
Rsourceon1 sourcel1 vbuf_source 1k
Rsourceon3 sourcel3 vbuf_source 1k
Xbias_sink vdd 0 en ibias_sink tco_bias
Xbuf_sink vdd 0 vfb vbuf_sink ibias_sink fb_sink tco_buf_loop
Lsink vbuf_sink fb_sink 1e9
Csink fb_sink inj 1
* load sink
Csinkw vbuf_sink 0 3.4999999999999997e-13
Csinkc1 sinkmc1 0 4f
Csinks1 sinkms1 0 4f
Xsinkc1 vbuf_sink vdd sinkmc1 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
Xsinks1 vbuf_sink 0 sinkms1 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
Csinkc2 sinkmc2 0 4f
Csinks2 sinkms2 0 4f
Xsinkc2 vbuf_sink vdd sinkmc2 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
Xsinks2 vbuf_sink 0 sinkms2 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
Rsinkl1 sinkl1 0 1.6e6
Csinkl1 sinkl1 0 5f
Rsinkl2 sinkl2 vdd 800e3
Csinkl2 sinkl2 0 5f
Rsinkl3 sinkl3 0 800e3
Csinkl3 sinkl3 0 5f
Rsinkon2 sinkl2 vbuf_sink 1k
.control
ac dec 40 1e3 2e9
let lg_source = -v(vbuf_source)/v(fb_source)
let mag_source = db(lg_source)
let ph_source = 180/pi*cph(lg_source)
meas ac ugf_source when mag_source=0 fall=1
meas ac phase_source find ph_source when mag_source=0 fall=1
let pm_source = 180 + phase_source
meas ac gain1m_source find mag_source at=1e6
meas ac dc_source find mag_source at=1e3
echo "dancap ugf_source = $&ugf_source"
echo "dancap pm_source = $&pm_source"
echo "dancap gain1m_source = $&gain1m_source"
echo "dancap dc_source = $&dc_source"
let lg_sink = -v(vbuf_sink)/v(fb_sink)
let mag_sink = db(lg_sink)
let ph_sink = 180/pi*cph(lg_sink)
meas ac ugf_sink when mag_sink=0 fall=1
meas ac phase_sink find ph_sink when mag_sink=0 fall=1
let pm_sink = 180 + phase_sink
meas ac gain1m_sink find mag_sink at=1e6
meas ac dc_sink find mag_sink at=1e3
echo "dancap ugf_sink = $&ugf_sink"
echo "dancap pm_sink = $&pm_sink"
echo "dancap gain1m_sink = $&gain1m_sink"
echo "dancap dc_sink = $&dc_sink"
.endc
.end
