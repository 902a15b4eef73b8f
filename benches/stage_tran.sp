* cml_stage settling behind a ctle-like cml source, into a like stage
* the tail's reference is eight of its units at iunit each, so the tail mirrors it about two and a half
* times; a softer reference leaves the tail gates too slow to settle after each step
.param iunit=0.12m
.param rsource=240 lsource=1.8n csource=20f
.param isource={2*0.325/rsource}
.param fullscale=0.4
.param hold=3n settle=1n edge=20p
vdd vdd 0 {vdd}
vref vddr 0 {vdd}
iref vddr ref {8*iunit}
xref ref ref 0 0 sg13_lv_nmos w=16u l=0.2u ng=2 m=8
xdut inp inn outp outn ref vdd 0 cml_stage

* the next stage of the chain, loaded as the chain loads it
xload outp outn nextp nextn ref vdd 0 cml_stage
cl1 nextp 0 {cload}
cl2 nextn 0 {cload}

* ctle-like source
lp vdd loadp {lsource}
rp loadp inp {rsource}
cp inp 0 {csource}
ln vdd loadn {lsource}
rn loadn inn {rsource}
cn inn 0 {csource}
bp inp 0 i = (v(scale)*{isource} - v(swing)/{rsource})/2
bn inn 0 i = (v(scale)*{isource} + v(swing)/{rsource})/2

* step sequence: rest, +full scale, -full scale, rest, current +16 %, -16 %, rest
vswing swing 0 pwl(0 0 {hold} 0 {hold+edge} {fullscale} {2*hold} {fullscale} {2*hold+edge} {-fullscale}
+ {3*hold} {-fullscale} {3*hold+edge} 0)
vscale scale 0 pwl(0 1 {4*hold} 1 {4*hold+edge} 1.16 {5*hold} 1.16 {5*hold+edge} 0.84
+ {6*hold} 0.84 {6*hold+edge} 1)

* settling window of each step, numbered from 1
bwindow window 0 v = (time - {hold}*floor(time/{hold}) >= {hold-settle}) ? floor(time/{hold}) + 1 : 0

* seven steps of hold each
.csparam stop={7*hold}

.option method=gear
.control
tran 1p $&stop 0 1p
linearize
let vdiff = v(outp) - v(outn)
let vcm = (v(outp) + v(outn))/2
let window = v(window)
set wr_singlescale
set wr_vecnames
wrdata tran_response.txt vdiff vcm window
.endc
.end
