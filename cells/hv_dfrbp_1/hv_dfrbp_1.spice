* ----------------------------------------------------------------------------
*  hv_dfrbp_1.spice    3.3 V rising-edge D flip-flop with active-low reset
* ----------------------------------------------------------------------------

.subckt hv_dfrbp_1 CLK D RESET_B Q Q_N VDD VDDH VSS

* clock and data inverters
XPK0 CLK_N CLK VDDH VDDH sg13_hv_pmos w=1.00u l=0.40u
XNK0 CLK_N CLK VSS VSS sg13_hv_nmos w=0.44u l=0.45u
XPK1 CLK_P CLK_N VDDH VDDH sg13_hv_pmos w=1.00u l=0.40u
XNK1 CLK_P CLK_N VSS VSS sg13_hv_nmos w=0.44u l=0.45u
XPD D_N D VDDH VDDH sg13_hv_pmos w=1.00u l=0.40u
XND D_N D VSS VSS sg13_hv_nmos w=0.44u l=0.45u

* master latch
XNT1 D_N CLK_N MA VSS sg13_hv_nmos w=0.44u l=0.45u
XPT1 D_N CLK_P MA VDDH sg13_hv_pmos w=1.00u l=0.40u
XPM0 MB MA VDDH VDDH sg13_hv_pmos w=1.00u l=0.40u
XNM0 MB MA VSS VSS sg13_hv_nmos w=0.44u l=0.45u
XPM1 MF MB VDDH VDDH sg13_hv_pmos w=1.00u l=0.40u
XPM2 MF RESET_B VDDH VDDH sg13_hv_pmos w=1.00u l=0.40u
XNM1 MF MB MN VSS sg13_hv_nmos w=0.44u l=0.45u
XNM2 MN RESET_B VSS VSS sg13_hv_nmos w=0.44u l=0.45u
XNT2 MF CLK_P MA VSS sg13_hv_nmos w=0.44u l=0.45u
XPT2 MF CLK_N MA VDDH sg13_hv_pmos w=1.00u l=0.40u

* slave latch
XNT3 MB CLK_P SA VSS sg13_hv_nmos w=0.44u l=0.45u
XPT3 MB CLK_N SA VDDH sg13_hv_pmos w=1.00u l=0.40u
XPS1 SB SA VDDH VDDH sg13_hv_pmos w=1.00u l=0.40u
XPS2 SB RESET_B VDDH VDDH sg13_hv_pmos w=1.00u l=0.40u
XNS1 SB SA SN VSS sg13_hv_nmos w=0.44u l=0.45u
XNS2 SN RESET_B VSS VSS sg13_hv_nmos w=0.44u l=0.45u
XPS0 SF SB VDDH VDDH sg13_hv_pmos w=1.00u l=0.40u
XNS0 SF SB VSS VSS sg13_hv_nmos w=0.44u l=0.45u
XNT4 SF CLK_N SA VSS sg13_hv_nmos w=0.44u l=0.45u
XPT4 SF CLK_P SA VDDH sg13_hv_pmos w=1.00u l=0.40u

* output buffers, each as strong as hv_inv_1; XNQ and XNQN may be drawn as
* two 0.44 um fingers
XPQ Q SB VDDH VDDH sg13_hv_pmos w=2.66u l=0.40u
XNQ Q SB VSS VSS sg13_hv_nmos w=0.88u l=0.45u
XPQN Q_N SA VDDH VDDH sg13_hv_pmos w=2.66u l=0.40u
XNQN Q_N SA VSS VSS sg13_hv_nmos w=0.88u l=0.45u
.ends hv_dfrbp_1
