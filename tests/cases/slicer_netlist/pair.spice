.subckt pair inp inn outp outn tail vss
Nin_p outn inp tail vss nmos_lvt l=20n nfin=64 asej={64 *27n*34n}
Nin_n outp inn tail vss nmos_lvt l=20n nfin=16 asej={16 *27n*34n}
R_load outp vss r={270 *rscale}
.ends
.subckt other a vss
Nx a a vss vss nmos_lvt l=20n nfin=4
.ends
