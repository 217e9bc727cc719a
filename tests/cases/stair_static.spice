* routes and a lane_static that holds only its route unit
.subckt route a b vss len=1 r=11.86 w=1 c=0.2f
r1 a b {len*r/w}
c1 b vss {len*c}
.ends
.subckt lane_static pad_p pad_n vdd vss croute=0.3f
r1 pad_p pad_n 1k
.ends
