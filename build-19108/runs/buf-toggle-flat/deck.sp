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
XMLOAD_1 VBUF IBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLOAD_2 VBUF IBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLOAD_3 VBUF IBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMINP_1 first VFB tail VDD sky130_fd_pr__pfet_01v8_lvt W=6 L=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMINP_2 first VFB tail VDD sky130_fd_pr__pfet_01v8_lvt W=6 L=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMINN_1 mirror VBUF tail VDD sky130_fd_pr__pfet_01v8_lvt W=6 L=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMINN_2 mirror VBUF tail VDD sky130_fd_pr__pfet_01v8_lvt W=6 L=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMMD mirror mirror VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMMO first mirror VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRZ_1 first RZ_1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=8.42
XRZ_2 RZ_1 RZ_2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=8.42
XRZ_3 RZ_2 zero VSS sky130_fd_pr__res_xhigh_po_0p35 l=8.42
XCC_1 zero VSS sky130_fd_pr__cap_mim_m3_1 W=8.77 L=8.77
XMOUT_1 VBUF first VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOUT_2 VBUF first VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOUT_3 VBUF first VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCF_1 VFB VBUF sky130_fd_pr__cap_mim_m3_1 W=26.46 L=26.46
.ends tco_buf

* tco_scr: ping-pong SCR, written by dancap_sizer netlist
.subckt tco_scr VDD VSS VFB VBUF PHA PHB
XMDA1N pha_n PHA VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDA1P pha_n PHA VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMDA2N pha_p pha_n VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDA2P pha_p pha_n VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMDB1N phb_n PHB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDB1P phb_n PHB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMDB2N phb_p phb_n VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDB2P phb_p phb_n VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* half 1
XMC1A mc1 pha_n VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMC1B top1 pha_n mc1 VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMC1S mc1 phb_p VBUF VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS1A top1 phb_p ms1 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMS1B ms1 phb_p VFB VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMS1S ms1 pha_p VBUF VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMX1P top1 pha_p top1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMX1N top1 phb_n top1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC1 top1 VSS sky130_fd_pr__cap_mim_m3_1 W=14.22 L=14.22
* half 2
XMC2A mc2 phb_n VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMC2B top2 phb_n mc2 VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMC2S mc2 pha_p VBUF VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS2A top2 pha_p ms2 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMS2B ms2 pha_p VFB VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMS2S ms2 phb_p VBUF VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMX2P top2 phb_p top2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMX2N top2 pha_n top2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC2 top2 VSS sky130_fd_pr__cap_mim_m3_1 W=14.22 L=14.22
.ends tco_scr

.option temp=27
.param vdd=1.8 per=1.25e-7 dead=1e-9 edge=100e-12
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vfb vfb 0 PWL(0 0.449999999325 1e-9 0.449999999325 3.0000000000000004e-9 0.450000000675 1.25e-7 0.449999999325) r=0
Vpha pha 0 PULSE(0 {vdd} {dead} {edge} {edge} {per-dead-2*edge} {2*per})
Vphb phb 0 PULSE(0 {vdd} {per+dead} {edge} {edge} {per-dead-2*edge} {2*per})
Vs2 s2 0 PULSE(0 {vdd} {1*per} {edge} {edge} {1*per-edge} {2*1*per})
Vs3 s3 0 PULSE(0 {vdd} {2*per} {edge} {edge} {2*per-edge} {2*2*per})
Vs1 s1 0 PULSE(0 {vdd} {4*per} {edge} {edge} {4*per-edge} {2*4*per})
Vmb vdd vddb 0
Xbias vddb 0 en ibias tco_bias
Xbuf vddb 0 vfb vbuf ibias tco_buf
* load t
Ctw vbuf 0 0.3e-12
Xtscr vdd 0 vfb vbuf pha phb tco_scr
Rtl1 tft1 0 1600000.0
Ctl1 tft1 0 5f
XtMF1B_1 tft1 ts1_on vfb 0 sky130_fd_pr__nfet_01v8 W=2.62 L=0.15 nf=1 ad=0.7598 as=0.7598 pd=5.82 ps=5.82
XtMF1C_1 tft1 ts1_off vbuf 0 sky130_fd_pr__nfet_01v8 W=2.62 L=0.15 nf=1 ad=0.7598 as=0.7598 pd=5.82 ps=5.82
XtMG1onNA_1 ton1_x ts1_n 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XtMG1onNB_1 ton1_x toff1_d 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XtMG1onPA_1 ton1_p ts1_n vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XtMG1onPB_1 ton1_x toff1_d ton1_p vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XtMG1onN1_1 ton1_y ton1_x 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XtMG1onP1_1 ton1_y ton1_x vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XtMG1onN2_1 ts1_on ton1_y 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XtMG1onP2_1 ts1_on ton1_y vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XtMG1onN3_1 ton1_z ts1_on 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XtMG1onP3_1 ton1_z ts1_on vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XtMG1onN4_1 ton1_d ton1_z 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XtMG1onP4_1 ton1_d ton1_z vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XtMG1offNA_1 toff1_x s1 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XtMG1offNB_1 toff1_x ton1_d 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XtMG1offPA_1 toff1_p s1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XtMG1offPB_1 toff1_x ton1_d toff1_p vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XtMG1offN1_1 toff1_y toff1_x 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XtMG1offP1_1 toff1_y toff1_x vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XtMG1offN2_1 ts1_off toff1_y 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XtMG1offP2_1 ts1_off toff1_y vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XtMG1offN3_1 toff1_z ts1_off 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XtMG1offP3_1 toff1_z ts1_off vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XtMG1offN4_1 toff1_d toff1_z 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XtMG1offP4_1 toff1_d toff1_z vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XtMIS1N_1 ts1_n s1 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XtMIS1P_1 ts1_n s1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Rtl2 tft2 vdd 800000.0
Ctl2 tft2 0 5f
XtMF2B_1 tft2 ts2_on vfb 0 sky130_fd_pr__nfet_01v8 W=5.24 L=0.15 nf=1 ad=1.52 as=1.52 pd=11.06 ps=11.06
XtMF2C_1 tft2 ts2_off vbuf 0 sky130_fd_pr__nfet_01v8 W=5.24 L=0.15 nf=1 ad=1.52 as=1.52 pd=11.06 ps=11.06
XtMG2onNA_1 ton2_x ts2_n 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XtMG2onNB_1 ton2_x toff2_d 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XtMG2onPA_1 ton2_p ts2_n vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XtMG2onPB_1 ton2_x toff2_d ton2_p vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XtMG2onN1_1 ton2_y ton2_x 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XtMG2onP1_1 ton2_y ton2_x vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XtMG2onN2_1 ts2_on ton2_y 0 0 sky130_fd_pr__nfet_01v8 W=0.66 L=0.15 nf=1 ad=0.1914 as=0.1914 pd=1.9 ps=1.9
XtMG2onP2_1 ts2_on ton2_y vdd vdd sky130_fd_pr__pfet_01v8 W=1.32 L=0.15 nf=1 ad=0.3828 as=0.3828 pd=3.22 ps=3.22
XtMG2onN3_1 ton2_z ts2_on 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XtMG2onP3_1 ton2_z ts2_on vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XtMG2onN4_1 ton2_d ton2_z 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XtMG2onP4_1 ton2_d ton2_z vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XtMG2offNA_1 toff2_x s2 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XtMG2offNB_1 toff2_x ton2_d 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XtMG2offPA_1 toff2_p s2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XtMG2offPB_1 toff2_x ton2_d toff2_p vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XtMG2offN1_1 toff2_y toff2_x 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XtMG2offP1_1 toff2_y toff2_x vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XtMG2offN2_1 ts2_off toff2_y 0 0 sky130_fd_pr__nfet_01v8 W=0.66 L=0.15 nf=1 ad=0.1914 as=0.1914 pd=1.9 ps=1.9
XtMG2offP2_1 ts2_off toff2_y vdd vdd sky130_fd_pr__pfet_01v8 W=1.32 L=0.15 nf=1 ad=0.3828 as=0.3828 pd=3.22 ps=3.22
XtMG2offN3_1 toff2_z ts2_off 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XtMG2offP3_1 toff2_z ts2_off vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XtMG2offN4_1 toff2_d toff2_z 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XtMG2offP4_1 toff2_d toff2_z vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XtMIS2N_1 ts2_n s2 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XtMIS2P_1 ts2_n s2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Rtl3 tft3 0 800000.0
Ctl3 tft3 0 5f
XtMF3B_1 tft3 ts3_on vfb 0 sky130_fd_pr__nfet_01v8 W=5.24 L=0.15 nf=1 ad=1.52 as=1.52 pd=11.06 ps=11.06
XtMF3C_1 tft3 ts3_off vbuf 0 sky130_fd_pr__nfet_01v8 W=5.24 L=0.15 nf=1 ad=1.52 as=1.52 pd=11.06 ps=11.06
XtMG3onNA_1 ton3_x ts3_n 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XtMG3onNB_1 ton3_x toff3_d 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XtMG3onPA_1 ton3_p ts3_n vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XtMG3onPB_1 ton3_x toff3_d ton3_p vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XtMG3onN1_1 ton3_y ton3_x 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XtMG3onP1_1 ton3_y ton3_x vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XtMG3onN2_1 ts3_on ton3_y 0 0 sky130_fd_pr__nfet_01v8 W=0.66 L=0.15 nf=1 ad=0.1914 as=0.1914 pd=1.9 ps=1.9
XtMG3onP2_1 ts3_on ton3_y vdd vdd sky130_fd_pr__pfet_01v8 W=1.32 L=0.15 nf=1 ad=0.3828 as=0.3828 pd=3.22 ps=3.22
XtMG3onN3_1 ton3_z ts3_on 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XtMG3onP3_1 ton3_z ts3_on vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XtMG3onN4_1 ton3_d ton3_z 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XtMG3onP4_1 ton3_d ton3_z vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XtMG3offNA_1 toff3_x s3 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XtMG3offNB_1 toff3_x ton3_d 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XtMG3offPA_1 toff3_p s3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XtMG3offPB_1 toff3_x ton3_d toff3_p vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XtMG3offN1_1 toff3_y toff3_x 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XtMG3offP1_1 toff3_y toff3_x vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XtMG3offN2_1 ts3_off toff3_y 0 0 sky130_fd_pr__nfet_01v8 W=0.66 L=0.15 nf=1 ad=0.1914 as=0.1914 pd=1.9 ps=1.9
XtMG3offP2_1 ts3_off toff3_y vdd vdd sky130_fd_pr__pfet_01v8 W=1.32 L=0.15 nf=1 ad=0.3828 as=0.3828 pd=3.22 ps=3.22
XtMG3offN3_1 toff3_z ts3_off 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XtMG3offP3_1 toff3_z ts3_off vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XtMG3offN4_1 toff3_d toff3_z 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XtMG3offP4_1 toff3_d toff3_z vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XtMIS3N_1 ts3_n s3 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XtMIS3P_1 ts3_n s3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.control
tran 20p 2e-6 0 50p
let err = v(vbuf) - v(vfb)
let idd = i(vmb)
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
