* the lane top's clock routes and ckn dummy, for the block decks that hold the clock buffer; the
* lines are those of the lane top (tests/test_blocks.py holds them equal)

.subckt clock_tree ckp_b ckn_b ckp_e ckp_x ckn_o vdd vss croute=0.2f
Xr_ckp ckp_b ckp vss route len=30 r={m7} w=3 c={croute}
Xr_ckn ckn_b ckn vss route len=30 r={m7} w=3 c={croute}
Xr_ckpe ckp ckp_e vss route len=5 r={m5} w=2 c={croute}
Xr_ckpx ckp ckp_x vss route len=5 r={m5} w=2 c={croute}
Xr_ckno ckn ckn_o vss route len=5 r={m5} w=2 c={croute}
Xr_cknd ckn ckn_d vss route len=5 r={m5} w=2 c={croute}
Xdum_sa vdd vss ckn_d dum_p dum_n vdd vss strongarm
Xdum_ck1 ckn_d vdd vss dum_a INVx1_ASAP7_75t_L
Xdum_ck2 dum_a vdd vss dum_c INVx1_ASAP7_75t_L
.ends
