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
XMLOAD_1 VBUF IBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLOAD_2 VBUF IBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLOAD_3 VBUF IBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMINP_1 first VFB tail VDD sky130_fd_pr__pfet_01v8_lvt W=6 L=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMINP_2 first VFB tail VDD sky130_fd_pr__pfet_01v8_lvt W=6 L=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMINN_1 mirror fb tail VDD sky130_fd_pr__pfet_01v8_lvt W=6 L=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMINN_2 mirror fb tail VDD sky130_fd_pr__pfet_01v8_lvt W=6 L=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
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
.ends tco_buf_loop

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
Vdd vdd 0 1.8
Ven en 0 1.8
Vfb vfb 0 0.45007988165680474
Vinj inj 0 0 ac 1
Xbias_source vdd 0 en ibias_source tco_bias
Xbuf_source vdd 0 vfb vbuf_source ibias_source fb_source tco_buf_loop
Lsource vbuf_source fb_source 1e9
Csource fb_source inj 1
* load source
Csourcew vbuf_source 0 0.3e-12
Xsourcescr vdd 0 vfb vbuf_source vdd 0 tco_scr
Rsourcel1 sourceft1 0 1600000.0
Csourcel1 sourceft1 0 5f
XsourceMF1B_1 sourceft1 sources1_on vfb 0 sky130_fd_pr__nfet_01v8 W=2.62 L=0.15 nf=1 ad=0.7598 as=0.7598 pd=5.82 ps=5.82
XsourceMF1C_1 sourceft1 sources1_off vbuf_source 0 sky130_fd_pr__nfet_01v8 W=2.62 L=0.15 nf=1 ad=0.7598 as=0.7598 pd=5.82 ps=5.82
XsourceMG1onNA_1 sourceon1_x sources1_n 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XsourceMG1onNB_1 sourceon1_x sourceoff1_d 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XsourceMG1onPA_1 sourceon1_p sources1_n vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XsourceMG1onPB_1 sourceon1_x sourceoff1_d sourceon1_p vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XsourceMG1onN1_1 sourceon1_y sourceon1_x 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XsourceMG1onP1_1 sourceon1_y sourceon1_x vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XsourceMG1onN2_1 sources1_on sourceon1_y 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XsourceMG1onP2_1 sources1_on sourceon1_y vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XsourceMG1onN3_1 sourceon1_z sources1_on 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XsourceMG1onP3_1 sourceon1_z sources1_on vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XsourceMG1onN4_1 sourceon1_d sourceon1_z 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XsourceMG1onP4_1 sourceon1_d sourceon1_z vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XsourceMG1offNA_1 sourceoff1_x 0 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XsourceMG1offNB_1 sourceoff1_x sourceon1_d 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XsourceMG1offPA_1 sourceoff1_p 0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XsourceMG1offPB_1 sourceoff1_x sourceon1_d sourceoff1_p vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XsourceMG1offN1_1 sourceoff1_y sourceoff1_x 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XsourceMG1offP1_1 sourceoff1_y sourceoff1_x vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XsourceMG1offN2_1 sources1_off sourceoff1_y 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XsourceMG1offP2_1 sources1_off sourceoff1_y vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XsourceMG1offN3_1 sourceoff1_z sources1_off 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XsourceMG1offP3_1 sourceoff1_z sources1_off vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XsourceMG1offN4_1 sourceoff1_d sourceoff1_z 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XsourceMG1offP4_1 sourceoff1_d sourceoff1_z vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XsourceMIS1N_1 sources1_n 0 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XsourceMIS1P_1 sources1_n 0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Rsourcel2 sourceft2 vdd 800000.0
Csourcel2 sourceft2 0 5f
XsourceMF2B_1 sourceft2 sources2_on vfb 0 sky130_fd_pr__nfet_01v8 W=5.24 L=0.15 nf=1 ad=1.52 as=1.52 pd=11.06 ps=11.06
XsourceMF2C_1 sourceft2 sources2_off vbuf_source 0 sky130_fd_pr__nfet_01v8 W=5.24 L=0.15 nf=1 ad=1.52 as=1.52 pd=11.06 ps=11.06
XsourceMG2onNA_1 sourceon2_x sources2_n 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XsourceMG2onNB_1 sourceon2_x sourceoff2_d 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XsourceMG2onPA_1 sourceon2_p sources2_n vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XsourceMG2onPB_1 sourceon2_x sourceoff2_d sourceon2_p vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XsourceMG2onN1_1 sourceon2_y sourceon2_x 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XsourceMG2onP1_1 sourceon2_y sourceon2_x vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XsourceMG2onN2_1 sources2_on sourceon2_y 0 0 sky130_fd_pr__nfet_01v8 W=0.66 L=0.15 nf=1 ad=0.1914 as=0.1914 pd=1.9 ps=1.9
XsourceMG2onP2_1 sources2_on sourceon2_y vdd vdd sky130_fd_pr__pfet_01v8 W=1.32 L=0.15 nf=1 ad=0.3828 as=0.3828 pd=3.22 ps=3.22
XsourceMG2onN3_1 sourceon2_z sources2_on 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XsourceMG2onP3_1 sourceon2_z sources2_on vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XsourceMG2onN4_1 sourceon2_d sourceon2_z 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XsourceMG2onP4_1 sourceon2_d sourceon2_z vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XsourceMG2offNA_1 sourceoff2_x vdd 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XsourceMG2offNB_1 sourceoff2_x sourceon2_d 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XsourceMG2offPA_1 sourceoff2_p vdd vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XsourceMG2offPB_1 sourceoff2_x sourceon2_d sourceoff2_p vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XsourceMG2offN1_1 sourceoff2_y sourceoff2_x 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XsourceMG2offP1_1 sourceoff2_y sourceoff2_x vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XsourceMG2offN2_1 sources2_off sourceoff2_y 0 0 sky130_fd_pr__nfet_01v8 W=0.66 L=0.15 nf=1 ad=0.1914 as=0.1914 pd=1.9 ps=1.9
XsourceMG2offP2_1 sources2_off sourceoff2_y vdd vdd sky130_fd_pr__pfet_01v8 W=1.32 L=0.15 nf=1 ad=0.3828 as=0.3828 pd=3.22 ps=3.22
XsourceMG2offN3_1 sourceoff2_z sources2_off 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XsourceMG2offP3_1 sourceoff2_z sources2_off vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XsourceMG2offN4_1 sourceoff2_d sourceoff2_z 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XsourceMG2offP4_1 sourceoff2_d sourceoff2_z vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XsourceMIS2N_1 sources2_n vdd 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XsourceMIS2P_1 sources2_n vdd vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Rsourcel3 sourceft3 0 800000.0
Csourcel3 sourceft3 0 5f
XsourceMF3B_1 sourceft3 sources3_on vfb 0 sky130_fd_pr__nfet_01v8 W=5.24 L=0.15 nf=1 ad=1.52 as=1.52 pd=11.06 ps=11.06
XsourceMF3C_1 sourceft3 sources3_off vbuf_source 0 sky130_fd_pr__nfet_01v8 W=5.24 L=0.15 nf=1 ad=1.52 as=1.52 pd=11.06 ps=11.06
XsourceMG3onNA_1 sourceon3_x sources3_n 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XsourceMG3onNB_1 sourceon3_x sourceoff3_d 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XsourceMG3onPA_1 sourceon3_p sources3_n vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XsourceMG3onPB_1 sourceon3_x sourceoff3_d sourceon3_p vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XsourceMG3onN1_1 sourceon3_y sourceon3_x 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XsourceMG3onP1_1 sourceon3_y sourceon3_x vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XsourceMG3onN2_1 sources3_on sourceon3_y 0 0 sky130_fd_pr__nfet_01v8 W=0.66 L=0.15 nf=1 ad=0.1914 as=0.1914 pd=1.9 ps=1.9
XsourceMG3onP2_1 sources3_on sourceon3_y vdd vdd sky130_fd_pr__pfet_01v8 W=1.32 L=0.15 nf=1 ad=0.3828 as=0.3828 pd=3.22 ps=3.22
XsourceMG3onN3_1 sourceon3_z sources3_on 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XsourceMG3onP3_1 sourceon3_z sources3_on vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XsourceMG3onN4_1 sourceon3_d sourceon3_z 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XsourceMG3onP4_1 sourceon3_d sourceon3_z vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XsourceMG3offNA_1 sourceoff3_x 0 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XsourceMG3offNB_1 sourceoff3_x sourceon3_d 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XsourceMG3offPA_1 sourceoff3_p 0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XsourceMG3offPB_1 sourceoff3_x sourceon3_d sourceoff3_p vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XsourceMG3offN1_1 sourceoff3_y sourceoff3_x 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XsourceMG3offP1_1 sourceoff3_y sourceoff3_x vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XsourceMG3offN2_1 sources3_off sourceoff3_y 0 0 sky130_fd_pr__nfet_01v8 W=0.66 L=0.15 nf=1 ad=0.1914 as=0.1914 pd=1.9 ps=1.9
XsourceMG3offP2_1 sources3_off sourceoff3_y vdd vdd sky130_fd_pr__pfet_01v8 W=1.32 L=0.15 nf=1 ad=0.3828 as=0.3828 pd=3.22 ps=3.22
XsourceMG3offN3_1 sourceoff3_z sources3_off 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XsourceMG3offP3_1 sourceoff3_z sources3_off vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XsourceMG3offN4_1 sourceoff3_d sourceoff3_z 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XsourceMG3offP4_1 sourceoff3_d sourceoff3_z vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XsourceMIS3N_1 sources3_n 0 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XsourceMIS3P_1 sources3_n 0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xbias_sink vdd 0 en ibias_sink tco_bias
Xbuf_sink vdd 0 vfb vbuf_sink ibias_sink fb_sink tco_buf_loop
Lsink vbuf_sink fb_sink 1e9
Csink fb_sink inj 1
* load sink
Csinkw vbuf_sink 0 0.3e-12
Xsinkscr vdd 0 vfb vbuf_sink vdd 0 tco_scr
Rsinkl1 sinkft1 0 1600000.0
Csinkl1 sinkft1 0 5f
XsinkMF1B_1 sinkft1 sinks1_on vfb 0 sky130_fd_pr__nfet_01v8 W=2.62 L=0.15 nf=1 ad=0.7598 as=0.7598 pd=5.82 ps=5.82
XsinkMF1C_1 sinkft1 sinks1_off vbuf_sink 0 sky130_fd_pr__nfet_01v8 W=2.62 L=0.15 nf=1 ad=0.7598 as=0.7598 pd=5.82 ps=5.82
XsinkMG1onNA_1 sinkon1_x sinks1_n 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XsinkMG1onNB_1 sinkon1_x sinkoff1_d 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XsinkMG1onPA_1 sinkon1_p sinks1_n vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XsinkMG1onPB_1 sinkon1_x sinkoff1_d sinkon1_p vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XsinkMG1onN1_1 sinkon1_y sinkon1_x 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XsinkMG1onP1_1 sinkon1_y sinkon1_x vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XsinkMG1onN2_1 sinks1_on sinkon1_y 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XsinkMG1onP2_1 sinks1_on sinkon1_y vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XsinkMG1onN3_1 sinkon1_z sinks1_on 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XsinkMG1onP3_1 sinkon1_z sinks1_on vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XsinkMG1onN4_1 sinkon1_d sinkon1_z 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XsinkMG1onP4_1 sinkon1_d sinkon1_z vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XsinkMG1offNA_1 sinkoff1_x vdd 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XsinkMG1offNB_1 sinkoff1_x sinkon1_d 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XsinkMG1offPA_1 sinkoff1_p vdd vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XsinkMG1offPB_1 sinkoff1_x sinkon1_d sinkoff1_p vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XsinkMG1offN1_1 sinkoff1_y sinkoff1_x 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XsinkMG1offP1_1 sinkoff1_y sinkoff1_x vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XsinkMG1offN2_1 sinks1_off sinkoff1_y 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XsinkMG1offP2_1 sinks1_off sinkoff1_y vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XsinkMG1offN3_1 sinkoff1_z sinks1_off 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XsinkMG1offP3_1 sinkoff1_z sinks1_off vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XsinkMG1offN4_1 sinkoff1_d sinkoff1_z 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XsinkMG1offP4_1 sinkoff1_d sinkoff1_z vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XsinkMIS1N_1 sinks1_n vdd 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XsinkMIS1P_1 sinks1_n vdd vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Rsinkl2 sinkft2 vdd 800000.0
Csinkl2 sinkft2 0 5f
XsinkMF2B_1 sinkft2 sinks2_on vfb 0 sky130_fd_pr__nfet_01v8 W=5.24 L=0.15 nf=1 ad=1.52 as=1.52 pd=11.06 ps=11.06
XsinkMF2C_1 sinkft2 sinks2_off vbuf_sink 0 sky130_fd_pr__nfet_01v8 W=5.24 L=0.15 nf=1 ad=1.52 as=1.52 pd=11.06 ps=11.06
XsinkMG2onNA_1 sinkon2_x sinks2_n 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XsinkMG2onNB_1 sinkon2_x sinkoff2_d 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XsinkMG2onPA_1 sinkon2_p sinks2_n vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XsinkMG2onPB_1 sinkon2_x sinkoff2_d sinkon2_p vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XsinkMG2onN1_1 sinkon2_y sinkon2_x 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XsinkMG2onP1_1 sinkon2_y sinkon2_x vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XsinkMG2onN2_1 sinks2_on sinkon2_y 0 0 sky130_fd_pr__nfet_01v8 W=0.66 L=0.15 nf=1 ad=0.1914 as=0.1914 pd=1.9 ps=1.9
XsinkMG2onP2_1 sinks2_on sinkon2_y vdd vdd sky130_fd_pr__pfet_01v8 W=1.32 L=0.15 nf=1 ad=0.3828 as=0.3828 pd=3.22 ps=3.22
XsinkMG2onN3_1 sinkon2_z sinks2_on 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XsinkMG2onP3_1 sinkon2_z sinks2_on vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XsinkMG2onN4_1 sinkon2_d sinkon2_z 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XsinkMG2onP4_1 sinkon2_d sinkon2_z vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XsinkMG2offNA_1 sinkoff2_x 0 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XsinkMG2offNB_1 sinkoff2_x sinkon2_d 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XsinkMG2offPA_1 sinkoff2_p 0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XsinkMG2offPB_1 sinkoff2_x sinkon2_d sinkoff2_p vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XsinkMG2offN1_1 sinkoff2_y sinkoff2_x 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XsinkMG2offP1_1 sinkoff2_y sinkoff2_x vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XsinkMG2offN2_1 sinks2_off sinkoff2_y 0 0 sky130_fd_pr__nfet_01v8 W=0.66 L=0.15 nf=1 ad=0.1914 as=0.1914 pd=1.9 ps=1.9
XsinkMG2offP2_1 sinks2_off sinkoff2_y vdd vdd sky130_fd_pr__pfet_01v8 W=1.32 L=0.15 nf=1 ad=0.3828 as=0.3828 pd=3.22 ps=3.22
XsinkMG2offN3_1 sinkoff2_z sinks2_off 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XsinkMG2offP3_1 sinkoff2_z sinks2_off vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XsinkMG2offN4_1 sinkoff2_d sinkoff2_z 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XsinkMG2offP4_1 sinkoff2_d sinkoff2_z vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XsinkMIS2N_1 sinks2_n 0 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XsinkMIS2P_1 sinks2_n 0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Rsinkl3 sinkft3 0 800000.0
Csinkl3 sinkft3 0 5f
XsinkMF3B_1 sinkft3 sinks3_on vfb 0 sky130_fd_pr__nfet_01v8 W=5.24 L=0.15 nf=1 ad=1.52 as=1.52 pd=11.06 ps=11.06
XsinkMF3C_1 sinkft3 sinks3_off vbuf_sink 0 sky130_fd_pr__nfet_01v8 W=5.24 L=0.15 nf=1 ad=1.52 as=1.52 pd=11.06 ps=11.06
XsinkMG3onNA_1 sinkon3_x sinks3_n 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XsinkMG3onNB_1 sinkon3_x sinkoff3_d 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XsinkMG3onPA_1 sinkon3_p sinks3_n vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XsinkMG3onPB_1 sinkon3_x sinkoff3_d sinkon3_p vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XsinkMG3onN1_1 sinkon3_y sinkon3_x 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XsinkMG3onP1_1 sinkon3_y sinkon3_x vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XsinkMG3onN2_1 sinks3_on sinkon3_y 0 0 sky130_fd_pr__nfet_01v8 W=0.66 L=0.15 nf=1 ad=0.1914 as=0.1914 pd=1.9 ps=1.9
XsinkMG3onP2_1 sinks3_on sinkon3_y vdd vdd sky130_fd_pr__pfet_01v8 W=1.32 L=0.15 nf=1 ad=0.3828 as=0.3828 pd=3.22 ps=3.22
XsinkMG3onN3_1 sinkon3_z sinks3_on 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XsinkMG3onP3_1 sinkon3_z sinks3_on vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XsinkMG3onN4_1 sinkon3_d sinkon3_z 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XsinkMG3onP4_1 sinkon3_d sinkon3_z vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XsinkMG3offNA_1 sinkoff3_x vdd 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XsinkMG3offNB_1 sinkoff3_x sinkon3_d 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XsinkMG3offPA_1 sinkoff3_p vdd vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XsinkMG3offPB_1 sinkoff3_x sinkon3_d sinkoff3_p vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XsinkMG3offN1_1 sinkoff3_y sinkoff3_x 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XsinkMG3offP1_1 sinkoff3_y sinkoff3_x vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XsinkMG3offN2_1 sinks3_off sinkoff3_y 0 0 sky130_fd_pr__nfet_01v8 W=0.66 L=0.15 nf=1 ad=0.1914 as=0.1914 pd=1.9 ps=1.9
XsinkMG3offP2_1 sinks3_off sinkoff3_y vdd vdd sky130_fd_pr__pfet_01v8 W=1.32 L=0.15 nf=1 ad=0.3828 as=0.3828 pd=3.22 ps=3.22
XsinkMG3offN3_1 sinkoff3_z sinks3_off 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XsinkMG3offP3_1 sinkoff3_z sinks3_off vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XsinkMG3offN4_1 sinkoff3_d sinkoff3_z 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XsinkMG3offP4_1 sinkoff3_d sinkoff3_z vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XsinkMIS3N_1 sinks3_n vdd 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XsinkMIS3P_1 sinks3_n vdd vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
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
