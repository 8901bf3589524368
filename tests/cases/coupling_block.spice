* Made-up extracted netlist for the input coupling table
.subckt chargeamp inp inn outp outn
C0 inp xota_d1p 2.5f
C1 inn xota_d1n 2.0f
C2 xota_tail inp 1.0e-15
C3 inn xota_tail 1.5e-15
C4 inp outn 0.5f
C5 inn outp 0.25f
C6 inp inn 0.1f
C7 vss inp 0.002p
C8 inp xfb_prp_14 0.03f
C9 inn xfb_prn_14 0.04f
X1 inp outn sky130_fd_pr__cap_mim_m3_1 l=3.15 w=3.15
.ends chargeamp
