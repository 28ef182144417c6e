* astute-residue-stage: sampler, array and sub-DAC, sub-ADC and residue amplifier

.subckt residue_stage VDD VSS VINP VINN VREFP VREFN VCM CKT CKS CKC DITH2 DITH1 DITH0
+ TRIM3 TRIM2 TRIM1 TRIM0 D5 D4 D3 D2 D1 D0 VRESP VRESN

* sampler and array, P side
xsamplep VDD VSS cks_late inp bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 trackp bootstrap_switch
xarrayp VDD VSS ckt_late cks_late topp vcma refp refn vcm vdp vdn bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9
+ up1 up2 up3 up4 up5 up6 dn1 dn2 dn3 dn4 dn5 dn6 DITH2 DITH1 DITH0 trackp capacitor_dac

* sampler and array, N side with the references swapped
xsamplen VDD VSS cks_late inn bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 trackn bootstrap_switch
xarrayn VDD VSS ckt_late cks_late topn vcma refn refp vcm vdn vdp bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9
+ up1 up2 up3 up4 up5 up6 dn1 dn2 dn3 dn4 dn5 dn6 DITH2 DITH1 DITH0 trackn capacitor_dac

* array sampling edges, delayed to the comparators' effective sampling instant
* an rc of the comparators' strobe poly into a mim ahead of two inverters, about 0.23 ns at tt,
* follows their strobe delay over the corners and keeps the pins' fast edges off the first gate
xrdlyt CKT ckt_rc VSS sky130_fd_pr__res_high_po_0p35 L=3 mult=1
xcdlyt ckt_rc VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
xidlyt1 ckt_rc VSS VSS VDD VDD ckt_b sky130_fd_sc_hd__inv_2
xidlyt2 ckt_b VSS VSS VDD VDD ckt_late sky130_fd_sc_hd__inv_4
xrdlys CKS cks_rc VSS sky130_fd_pr__res_high_po_0p35 L=3 mult=1
xcdlys cks_rc VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
xidlys1 cks_rc VSS VSS VDD VDD cks_b sky130_fd_sc_hd__inv_2
xidlys2 cks_b VSS VSS VDD VDD cks_late sky130_fd_sc_hd__inv_4

* sub-ADC
xladder VREFP VREFN VSS t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 threshold_ladder
xcomp1 VDD VSS CKC cinp cinn t3 t13 up1 dn1 D0 strongarm_comparator
xcomp2 VDD VSS CKC cinp cinn t5 t11 up2 dn2 D1 strongarm_comparator
xcomp3 VDD VSS CKC cinp cinn t7 t9 up3 dn3 D2 strongarm_comparator
xcomp4 VDD VSS CKC cinp cinn t9 t7 up4 dn4 D3 strongarm_comparator
xcomp5 VDD VSS CKC cinp cinn t11 t5 up5 dn5 D4 strongarm_comparator
xcomp6 VDD VSS CKC cinp cinn t13 t3 up6 dn6 D5 strongarm_comparator

* residue amplifier, fed crossed because the array inverts
xamplifier VDD VSS topn topp VRESP VRESN vcma TRIM3 TRIM2 TRIM1 TRIM0 residue_amplifier

* input routing, wire load estimates
rinp VINP inp 5
rinn VINN inn 5
cinp inp VSS 60f
cinn inn VSS 60f
rcinp VINP cinp 20
rcinn VINN cinn 20
ccinp cinp VSS 80f
ccinn cinn VSS 80f

* reference rails to both arrays, wire load estimates
rrefp VREFP refp 2
rrefn VREFN refn 2
rvcm VCM vcm 2
crefp refp VSS 150f
crefn refn VSS 150f
ccm vcm VSS 150f
rvdp t10 vdp 10
rvdn t6 vdn 10
cvdp vdp VSS 80f
cvdn vdn VSS 80f

* top plates to the amplifier, matched wire load estimates
ctopp topp VSS 20f
ctopn topn VSS 20f

* decisions to both arrays, wire load estimates
cup1 up1 VSS 30f
cup2 up2 VSS 30f
cup3 up3 VSS 30f
cup4 up4 VSS 30f
cup5 up5 VSS 30f
cup6 up6 VSS 30f
cdn1 dn1 VSS 30f
cdn2 dn2 VSS 30f
cdn3 dn3 VSS 30f
cdn4 dn4 VSS 30f
cdn5 dn5 VSS 30f
cdn6 dn6 VSS 30f

* reference and common-mode decoupling, 30 x 30 um units of about 1.8 pF each
* separate instances, because m on the kit's capacitor subcircuit does not multiply
xdecrefp1 refp VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xdecrefp2 refp VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xdecrefp3 refp VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xdecrefp4 refp VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xdecrefp5 refp VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xdecrefn1 refn VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xdecrefn2 refn VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xdecrefn3 refn VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xdecrefn4 refn VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xdecrefn5 refn VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xdecvcm1 vcm VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xdecvcm2 vcm VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xdecvcm3 vcm VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xdecvcm4 vcm VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xdecvcm5 vcm VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xdecvcma1 vcma VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xdecvcma2 vcma VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xdecvcma3 vcma VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xdecvcma4 vcma VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xdecvcma5 vcma VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1

* supply decoupling, nfet gate capacitance of about 8.4 pF each, 150 pF in all
* sized so that the 3 pC drawn within 3 ns of the sampling edge at ff_hot moves VDD by 20 mV
xdecvdd1 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 L=10 W=100 nf=1 ad=29 as=29 pd=200.58 ps=200.58
xdecvdd2 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 L=10 W=100 nf=1 ad=29 as=29 pd=200.58 ps=200.58
xdecvdd3 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 L=10 W=100 nf=1 ad=29 as=29 pd=200.58 ps=200.58
xdecvdd4 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 L=10 W=100 nf=1 ad=29 as=29 pd=200.58 ps=200.58
xdecvdd5 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 L=10 W=100 nf=1 ad=29 as=29 pd=200.58 ps=200.58
xdecvdd6 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 L=10 W=100 nf=1 ad=29 as=29 pd=200.58 ps=200.58
xdecvdd7 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 L=10 W=100 nf=1 ad=29 as=29 pd=200.58 ps=200.58
xdecvdd8 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 L=10 W=100 nf=1 ad=29 as=29 pd=200.58 ps=200.58
xdecvdd9 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 L=10 W=100 nf=1 ad=29 as=29 pd=200.58 ps=200.58
xdecvdd10 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 L=10 W=100 nf=1 ad=29 as=29 pd=200.58 ps=200.58
xdecvdd11 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 L=10 W=100 nf=1 ad=29 as=29 pd=200.58 ps=200.58
xdecvdd12 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 L=10 W=100 nf=1 ad=29 as=29 pd=200.58 ps=200.58
xdecvdd13 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 L=10 W=100 nf=1 ad=29 as=29 pd=200.58 ps=200.58
xdecvdd14 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 L=10 W=100 nf=1 ad=29 as=29 pd=200.58 ps=200.58
xdecvdd15 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 L=10 W=100 nf=1 ad=29 as=29 pd=200.58 ps=200.58
xdecvdd16 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 L=10 W=100 nf=1 ad=29 as=29 pd=200.58 ps=200.58
xdecvdd17 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 L=10 W=100 nf=1 ad=29 as=29 pd=200.58 ps=200.58
xdecvdd18 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 L=10 W=100 nf=1 ad=29 as=29 pd=200.58 ps=200.58

.ends residue_stage
