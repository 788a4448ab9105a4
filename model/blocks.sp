* shared blocks of the top around the channels under test
* VBG and RANGE arrive through 1 kOhm as in the top-level benches. The RANGE pull-down and
* the wire loads on VTH and VREF are those of the top.
rbg bgsrc vbg 1k
rrange rangesrc range 1k

xbias vdd 0 ib1 ib2 ib3 ib4 bias
xbuf vdd 0 vbg fb vth ib4 refbuf
xladder vth fb vref 0 ladder
xcref vref 0 cap_cmim w=30u l=30u
xrpd range ib4 0 0 sg13_hv_nmos w=0.5u l=2u ng=1
xwvth vth 0 cparasitic c=200f
xwvref vref 0 cparasitic c=200f
