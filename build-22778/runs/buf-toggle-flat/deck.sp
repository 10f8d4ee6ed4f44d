* tco_buf toggle bench, tt, 27 C, 1.8 V, C_FB/C_R 1e9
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

* tco_buf: two-stage unity-gain buffer, written by dancap_sizer
.subckt tco_buf VDD VSS VFB VBUF IBIAS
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
XMINN_1 mirror VBUF tail VDD sky130_fd_pr__pfet_01v8_lvt W=6 L=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMINN_2 mirror VBUF tail VDD sky130_fd_pr__pfet_01v8_lvt W=6 L=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMINN_3 mirror VBUF tail VDD sky130_fd_pr__pfet_01v8_lvt W=6 L=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMINN_4 mirror VBUF tail VDD sky130_fd_pr__pfet_01v8_lvt W=6 L=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMINN_5 mirror VBUF tail VDD sky130_fd_pr__pfet_01v8_lvt W=6 L=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMINN_6 mirror VBUF tail VDD sky130_fd_pr__pfet_01v8_lvt W=6 L=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMINN_7 mirror VBUF tail VDD sky130_fd_pr__pfet_01v8_lvt W=6 L=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMINN_8 mirror VBUF tail VDD sky130_fd_pr__pfet_01v8_lvt W=6 L=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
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
.ends tco_buf

.option temp=27
.param vdd=1.8 per=1.25e-7 dead=1e-9 edge=100e-12
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vfb vfb 0 PWL(0 0.449999999325 1e-9 0.449999999325 3.0000000000000004e-9 0.450000000675 1.25e-7 0.449999999325) r=0
Vpha pha 0 PULSE(0 {vdd} {dead} {edge} {edge} {per-dead-2*edge} {2*per})
Vphb phb 0 PULSE(0 {vdd} {per+dead} {edge} {edge} {per-dead-2*edge} {2*per})
.model swideal sw vt={vdd/2} vh=0.1 ron=1k roff=1e13
.model swinv sw vt={-vdd/2} vh=0.1 ron=1k roff=1e13
Vs2 s2 0 PULSE(0 {vdd} {1*per} {edge} {edge} {1*per-edge} {2*1*per})
Vs3 s3 0 PULSE(0 {vdd} {2*per} {edge} {edge} {2*per-edge} {2*2*per})
Vs1 s1 0 PULSE(0 {vdd} {4*per} {edge} {edge} {4*per-edge} {2*4*per})
Xbias vdd 0 en ibias tco_bias
Xbuf vdd 0 vfb vbuf ibias tco_buf
* load t
Ctw vbuf 0 3.4999999999999997e-13
Ctc1 tmc1 0 4f
Cts1 tms1 0 4f
Stc1 tmc1 vdd pha 0 swideal
Sts1 tms1 vfb phb 0 swideal
Xtc1 vbuf phb tmc1 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
Xts1 vbuf pha tms1 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
Ctc2 tmc2 0 4f
Cts2 tms2 0 4f
Stc2 tmc2 vdd phb 0 swideal
Sts2 tms2 vfb pha 0 swideal
Xtc2 vbuf pha tmc2 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
Xts2 vbuf phb tms2 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
Rtl1 tl1 0 1.6e6
Ctl1 tl1 0 5f
Stf1 tl1 vfb s1 0 swideal
Stb1 tl1 vbuf 0 s1 swinv
Rtl2 tl2 vdd 800e3
Ctl2 tl2 0 5f
Stf2 tl2 vfb s2 0 swideal
Stb2 tl2 vbuf 0 s2 swinv
Rtl3 tl3 0 800e3
Ctl3 tl3 0 5f
Stf3 tl3 vfb s3 0 swideal
Stb3 tl3 vbuf 0 s3 swinv
.control
tran 20p 2e-6 0 50p
let err = v(vbuf) - v(vfb)
let idd = -i(vdd)
meas tran err_1 find err at=1.124999e-6
echo "dancap err_1 = $&err_1"
meas tran err_2 find err at=1.2499989999999999e-6
echo "dancap err_2 = $&err_2"
meas tran err_3 find err at=1.374999e-6
echo "dancap err_3 = $&err_3"
meas tran err_4 find err at=1.499999e-6
echo "dancap err_4 = $&err_4"
meas tran err_5 find err at=1.6249989999999999e-6
echo "dancap err_5 = $&err_5"
meas tran err_6 find err at=1.749999e-6
echo "dancap err_6 = $&err_6"
meas tran err_7 find err at=1.8749989999999998e-6
echo "dancap err_7 = $&err_7"
meas tran err_8 find err at=1.999999e-6
echo "dancap err_8 = $&err_8"
meas tran idd_avg avg idd from=1e-6 to=2e-6
echo "dancap idd = $&idd_avg"
.endc
.end
