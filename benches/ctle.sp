ctle boost and compression at every code

* supply and bias stand-in
vdd vdd 0 {vdd}
iref vdd vb_ctle 20u
Nref vb_ctle vb_ctle 0 0 nmos_lvt l=20n nfin=2
vcm cm 0 0.55

* 0.45 Vppd at 100 MHz with the ac stimulus on the same pair
vlarge_p inl_p cm dc 0 ac 0.5 sin(0 0.1125 100meg)
vlarge_n inl_n cm dc 0 ac 0.5 180 sin(0 0.1125 100meg 0 0 180)
vsmall_p ins_p cm dc 0 sin(0 0.005 100meg)
vsmall_n ins_n cm dc 0 sin(0 0.005 100meg 0 0 180)

* summer input pair and route as load
.subckt load outp outn vdd vss
Nin_p vdd outp tail vss nmos_lvt l=20n nfin=24
Nin_n vdd outn tail vss nmos_lvt l=20n nfin=24
itail tail vss 240u
croute_p outp vss 10f
croute_n outn vss 10f
.ends

* one cell per code, large and small drive
xl0 inl_p inl_n ol0p ol0n 0 0 0 0 vb_ctle vdd 0 ctle
xl1 inl_p inl_n ol1p ol1n 0 0 0 vdd vb_ctle vdd 0 ctle
xl2 inl_p inl_n ol2p ol2n 0 0 vdd 0 vb_ctle vdd 0 ctle
xl3 inl_p inl_n ol3p ol3n 0 0 vdd vdd vb_ctle vdd 0 ctle
xl4 inl_p inl_n ol4p ol4n 0 vdd 0 0 vb_ctle vdd 0 ctle
xl5 inl_p inl_n ol5p ol5n 0 vdd 0 vdd vb_ctle vdd 0 ctle
xl6 inl_p inl_n ol6p ol6n 0 vdd vdd 0 vb_ctle vdd 0 ctle
xl7 inl_p inl_n ol7p ol7n 0 vdd vdd vdd vb_ctle vdd 0 ctle
xl8 inl_p inl_n ol8p ol8n vdd 0 0 0 vb_ctle vdd 0 ctle
xl9 inl_p inl_n ol9p ol9n vdd 0 0 vdd vb_ctle vdd 0 ctle
xl10 inl_p inl_n ol10p ol10n vdd 0 vdd 0 vb_ctle vdd 0 ctle
xl11 inl_p inl_n ol11p ol11n vdd 0 vdd vdd vb_ctle vdd 0 ctle
xl12 inl_p inl_n ol12p ol12n vdd vdd 0 0 vb_ctle vdd 0 ctle
xl13 inl_p inl_n ol13p ol13n vdd vdd 0 vdd vb_ctle vdd 0 ctle
xl14 inl_p inl_n ol14p ol14n vdd vdd vdd 0 vb_ctle vdd 0 ctle
xl15 inl_p inl_n ol15p ol15n vdd vdd vdd vdd vb_ctle vdd 0 ctle
xs0 ins_p ins_n os0p os0n 0 0 0 0 vb_ctle vdd 0 ctle
xs1 ins_p ins_n os1p os1n 0 0 0 vdd vb_ctle vdd 0 ctle
xs2 ins_p ins_n os2p os2n 0 0 vdd 0 vb_ctle vdd 0 ctle
xs3 ins_p ins_n os3p os3n 0 0 vdd vdd vb_ctle vdd 0 ctle
xs4 ins_p ins_n os4p os4n 0 vdd 0 0 vb_ctle vdd 0 ctle
xs5 ins_p ins_n os5p os5n 0 vdd 0 vdd vb_ctle vdd 0 ctle
xs6 ins_p ins_n os6p os6n 0 vdd vdd 0 vb_ctle vdd 0 ctle
xs7 ins_p ins_n os7p os7n 0 vdd vdd vdd vb_ctle vdd 0 ctle
xs8 ins_p ins_n os8p os8n vdd 0 0 0 vb_ctle vdd 0 ctle
xs9 ins_p ins_n os9p os9n vdd 0 0 vdd vb_ctle vdd 0 ctle
xs10 ins_p ins_n os10p os10n vdd 0 vdd 0 vb_ctle vdd 0 ctle
xs11 ins_p ins_n os11p os11n vdd 0 vdd vdd vb_ctle vdd 0 ctle
xs12 ins_p ins_n os12p os12n vdd vdd 0 0 vb_ctle vdd 0 ctle
xs13 ins_p ins_n os13p os13n vdd vdd 0 vdd vb_ctle vdd 0 ctle
xs14 ins_p ins_n os14p os14n vdd vdd vdd 0 vb_ctle vdd 0 ctle
xs15 ins_p ins_n os15p os15n vdd vdd vdd vdd vb_ctle vdd 0 ctle
xll0 ol0p ol0n vdd 0 load
xll1 ol1p ol1n vdd 0 load
xll2 ol2p ol2n vdd 0 load
xll3 ol3p ol3n vdd 0 load
xll4 ol4p ol4n vdd 0 load
xll5 ol5p ol5n vdd 0 load
xll6 ol6p ol6n vdd 0 load
xll7 ol7p ol7n vdd 0 load
xll8 ol8p ol8n vdd 0 load
xll9 ol9p ol9n vdd 0 load
xll10 ol10p ol10n vdd 0 load
xll11 ol11p ol11n vdd 0 load
xll12 ol12p ol12n vdd 0 load
xll13 ol13p ol13n vdd 0 load
xll14 ol14p ol14n vdd 0 load
xll15 ol15p ol15n vdd 0 load
xls0 os0p os0n vdd 0 load
xls1 os1p os1n vdd 0 load
xls2 os2p os2n vdd 0 load
xls3 os3p os3n vdd 0 load
xls4 os4p os4n vdd 0 load
xls5 os5p os5n vdd 0 load
xls6 os6p os6n vdd 0 load
xls7 os7p os7n vdd 0 load
xls8 os8p os8n vdd 0 load
xls9 os9p os9n vdd 0 load
xls10 os10p os10n vdd 0 load
xls11 os11p os11n vdd 0 load
xls12 os12p os12n vdd 0 load
xls13 os13p os13n vdd 0 load
xls14 os14p os14n vdd 0 load
xls15 os15p os15n vdd 0 load

.control
set noaskquit

* boost at 6 GHz against 100 MHz
ac lin 60 100meg 6g
let boost = vector(16)
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  set pos = "ol{$c}p"
  set neg = "ol{$c}n"
  let out = v($pos) - v($neg)
  let b = db(out[59]) - db(out[0])
  let boost[$c] = b
  echo "boost_code{$c}_db = $&b"
end
let boost_min = vecmin(boost)
let boost_max = vecmax(boost)
let monotonic = 1
let step_max = boost[1] - boost[0]
foreach c 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let step = boost[$c] - boost[$c - 1]
  if step <= 0
    let monotonic = 0
  end
  if step > step_max
    let step_max = step
  end
end
echo "boost_min_db = $&boost_min"
echo "boost_max_db = $&boost_max"
echo "boost_monotonic = $&monotonic"
echo "boost_step_max_db = $&step_max"

* fundamental at 100 MHz over the second period, large against small drive
tran 20p 20n 0 20p
linearize
let phase = 2*pi*1e8*time
let worst = -1
let counted = 0
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  if ac1.boost[$c] >= 4
    set large_p = "ol{$c}p"
    set large_n = "ol{$c}n"
    set small_p = "os{$c}p"
    set small_n = "os{$c}n"
    let large = v($large_p) - v($large_n)
    let small = v($small_p) - v($small_n)
    let large_amp = 2*sqrt(mean(large[500,999]*sin(phase[500,999]))^2 + mean(large[500,999]*cos(phase[500,999]))^2)
    let small_amp = 2*sqrt(mean(small[500,999]*sin(phase[500,999]))^2 + mean(small[500,999]*cos(phase[500,999]))^2)
    let compression = 20*log10((small_amp/0.01)/(large_amp/0.225))
    if compression > worst
      let worst = compression
    end
    let counted = counted + 1
  end
end
* no code of 4 dB leaves the figure unprinted, so the row fails
if counted > 0
  echo "compression_db = $&worst"
end
.endc
.end
