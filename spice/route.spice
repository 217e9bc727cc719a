* inter-block routes as two pi sections

* resistance of each layer at its minimum width, ohm/um, from the asap7 platform's setRC.tcl
.param m2=46.23 m3=36.33 m4=20.31 m5=19.30 m6=11.86 m7=12.53

* len in um, r of the layer, w in minimum widths, c the capacitance a um at minimum width (croute).
* a wider route keeps its sidewall capacitance and widens its plate share, taken as half at minimum width
.subckt route a b vss len=1 r=11.86 w=1 c=0.2f
R1 a m {len*r/w*rscale/2}
R2 m b {len*r/w*rscale/2}
Ca a vss {len*c*(1+w)/2*cscale/4}
Cm m vss {len*c*(1+w)/2*cscale/2}
Cb b vss {len*c*(1+w)/2*cscale/4}
.ends
