* two made-up cells written in the layout of the kit's extracted netlists

.subckt PM_TWOINV_nokit%MID vss 3 1 2
c1 1 vss 0.5f $X=0.1 $Y=0.2
c2 2 vss 2.5e-17
r1 3 1 4.5 $w=2e-08 $l=3e-08 $layer=M1 $thickness=3.6e-08
+ $X=0.1 $Y=0.2 $X2=0.1 $Y2=0.3
r2 1 2 1e-05 $l=2.9e-08
.ends

.subckt TWOINV_nokit VSS VDD A Y
*
* A A
*
M0 N_M0_d A VSS VSS nmos_lvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071 $Y=0.027
M1 N_M1_d A VDD VDD pmos_lvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071
+ $Y=0.189
M2 Y N_MID_2 VSS VSS nmos_lvt L=2e-08 W=5.4e-08 nfin=2 $X=0.125 $Y=0.027
M3 Y N_MID_2 VDD VDD pmos_lvt L=2e-08 W=5.4e-08 nfin=2 $X=0.125 $Y=0.189
x_PM_TWOINV_nokit%MID vss N_M0_d N_MID_1 N_MID_2
+ PM_TWOINV_nokit%MID
cc_1 N_MID_1 A 0.00756212f $X=0.486 $Y=0.0405
r_short N_M1_d N_M0_d 1e-05
.ends

.subckt LONE_nokit VSS VDD A Y
M0 Y A VSS VSS nmos_lvt L=2e-08 W=2.7e-08 nfin=1
M1 Y A VDD VDD pmos_lvt L=2e-08 W=2.7e-08 nfin=1
.ends
