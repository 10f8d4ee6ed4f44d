* two MIM halves with wiring, for the top-plate sum
X0 a_1# VSS sky130_fd_pr__cap_mim_m3_1 l=14.24 w=14.24
X1 a_2# VSS sky130_fd_pr__cap_mim_m3_1 l=14.24 w=14.24
X2 a_1# g VFB VSS sky130_fd_pr__nfet_01v8 ad=0.24 pd=2.26 as=0.24 ps=2.26 w=0.84 l=0.15
C0 a_1# VSS 4.1f
C1 g a_1# 0.5f
C2 a_2# VSS 2.0f
C3 VDD a_2#
+ 1.25f
C4 a_1# a_1# 9f
C5 VDD VSS 10f
