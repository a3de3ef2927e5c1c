* written by godwit netlist --kit sky130 from the sizing.json beside it

.subckt rfc_ota vdd vss inp inn out vbp1 vbp2 vbn1 vbn2
XM0 tail vbp1 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=83.28 nf=12
XM1a na inn tail tail sky130_fd_pr__pfet_01v8 L=0.35 W=41.92 nf=4
XM1b gb inn tail tail sky130_fd_pr__pfet_01v8 L=0.35 W=41.92 nf=4
XM2a nb inp tail tail sky130_fd_pr__pfet_01v8 L=0.35 W=41.92 nf=4
XM2b ga inp tail tail sky130_fd_pr__pfet_01v8 L=0.35 W=41.92 nf=4
XM3a na ga vss vss sky130_fd_pr__nfet_01v8 L=4 W=29.44 nf=4
XM3b sa ga vss vss sky130_fd_pr__nfet_01v8 L=4 W=14.72 nf=2
XM4a nb gb vss vss sky130_fd_pr__nfet_01v8 L=4 W=29.44 nf=4
XM4b sb gb vss vss sky130_fd_pr__nfet_01v8 L=4 W=14.72 nf=2
XM11 ga vbn1 sa vss sky130_fd_pr__nfet_01v8 L=2 W=73.99 nf=7
XM12 gb vbn1 sb vss sky130_fd_pr__nfet_01v8 L=2 W=73.99 nf=7
XM5 d7 vbn2 na vss sky130_fd_pr__nfet_01v8 L=2 W=230.6 nf=20
XM6 out vbn2 nb vss sky130_fd_pr__nfet_01v8 L=2 W=230.6 nf=20
XM7 d7 vbp2 s9 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=215.82 nf=18
XM8 out vbp2 s10 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=215.82 nf=18
XM9 s9 d7 vdd vdd sky130_fd_pr__pfet_01v8 L=1.4 W=19.78 nf=2
XM10 s10 d7 vdd vdd sky130_fd_pr__pfet_01v8 L=1.4 W=19.78 nf=2
.ends rfc_ota

.subckt ota_bias vdd vss vbp1 vbp2 vbn1 vbn2
XMB1 vn vn vss vss sky130_fd_pr__nfet_01v8 L=2 W=6.92 nf=1
XMB2 vbp1 vn rs vss sky130_fd_pr__nfet_01v8 L=2 W=27.68 nf=4
XRS rs vss vss sky130_fd_pr__res_xhigh_po_1p41 L=7.54
XMB3 vn vbp1 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=6.94 nf=1
XMB4 vbp1 vbp1 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=6.94 nf=1
XMS1 su vss vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=0.42 nf=1
XMS2 su vn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=1
XMS3 vbp1 su vss vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1
XMB5 vbn2 vbp1 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=6.94 nf=1
XMB6 vbn2 vbn2 vss vss sky130_fd_pr__nfet_01v8 L=2 W=0.98 nf=1
XMB7 vbn1 vbp1 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=6.94 nf=1
XMB8 vbn1 vbn1 vss vss sky130_fd_pr__nfet_01v8 L=2 W=0.57 nf=1
XMB9 vbp2 vn vss vss sky130_fd_pr__nfet_01v8 L=2 W=6.92 nf=1
XMB10 vbp2 vbp2 vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=5.93 nf=1
.ends ota_bias

.subckt rfc_ldo vdd vss vref vout vsense
Xota vdd vss vref fb ng vbp1 vbp2 vbn1 vbn2 rfc_ota
Xbias vdd vss vbp1 vbp2 vbn1 vbn2 ota_bias
XMP1 vout pg vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=500 nf=50
XMP2 vout pg vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=500 nf=50
XMP3 vout pg vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=500 nf=50
XMP4 vout pg vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=500 nf=50
XMP5 vout pg vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=500 nf=50
XRdamp ng pg vss sky130_fd_pr__res_high_po_1p41 L=4.43
XRz ng cz vss sky130_fd_pr__res_high_po_1p41 L=11.47
XCc1 cz vout sky130_fd_pr__cap_mim_m3_1 W=30 L=17
XCc2 cz vout sky130_fd_pr__cap_mim_m3_1 W=30 L=17
XCc3 cz vout sky130_fd_pr__cap_mim_m3_1 W=30 L=17
XCc4 cz vout sky130_fd_pr__cap_mim_m3_1 W=30 L=17
XCc5 cz vout sky130_fd_pr__cap_mim_m3_1 W=30 L=17
XCc6 cz vout sky130_fd_pr__cap_mim_m3_1 W=30 L=17
XCc7 cz vout sky130_fd_pr__cap_mim_m3_1 W=30 L=17
XCc8 cz vout sky130_fd_pr__cap_mim_m3_1 W=30 L=17
XCc9 cz vout sky130_fd_pr__cap_mim_m3_1 W=30 L=17
XCc10 cz vout sky130_fd_pr__cap_mim_m3_1 W=30 L=17
XCc11 cz vout sky130_fd_pr__cap_mim_m3_1 W=30 L=17
XCc12 cz vout sky130_fd_pr__cap_mim_m3_1 W=30 L=17
XCc13 cz vout sky130_fd_pr__cap_mim_m3_1 W=30 L=17
XCc14 cz vout sky130_fd_pr__cap_mim_m3_1 W=30 L=17
XCc15 cz vout sky130_fd_pr__cap_mim_m3_1 W=30 L=17
XCc16 cz vout sky130_fd_pr__cap_mim_m3_1 W=30 L=17
XCc17 cz vout sky130_fd_pr__cap_mim_m3_1 W=30 L=17
XCc18 cz vout sky130_fd_pr__cap_mim_m3_1 W=30 L=17
XCc19 cz vout sky130_fd_pr__cap_mim_m3_1 W=30 L=17
XCc20 cz vout sky130_fd_pr__cap_mim_m3_1 W=30 L=17
XCc21 cz vout sky130_fd_pr__cap_mim_m3_1 W=30 L=17
XR1 vsense rf1 vss sky130_fd_pr__res_xhigh_po_2p85 L=51.07
XR2 rf1 rf2 vss sky130_fd_pr__res_xhigh_po_2p85 L=51.07
XR3 rf2 rf3 vss sky130_fd_pr__res_xhigh_po_2p85 L=51.07
XR4 rf3 rf4 vss sky130_fd_pr__res_xhigh_po_2p85 L=51.07
XR5 rf4 rf5 vss sky130_fd_pr__res_xhigh_po_2p85 L=51.07
XR6 rf5 fb vss sky130_fd_pr__res_xhigh_po_2p85 L=51.07
XR7 fb rin1 vss sky130_fd_pr__res_xhigh_po_2p85 L=51.07
XR8 rin1 rin2 vss sky130_fd_pr__res_xhigh_po_2p85 L=51.07
XR9 rin2 vss vss sky130_fd_pr__res_xhigh_po_2p85 L=51.07
.ends rfc_ldo
