* cml_stage differential ac response into a like stage
* the tail's reference is eight of its units at iunit each, so the tail mirrors it about two and a half
* times; a softer reference leaves the tail gates too slow to settle after each step
.param iunit=0.12m
vdd vdd 0 {vdd}
vref vddr 0 {vdd}
iref vddr ref {8*iunit}
xref ref ref 0 0 sg13_lv_nmos w=16u l=0.2u ng=2 m=8
xdut inp inn outp outn ref vdd 0 cml_stage
vip inp 0 dc 0.8 ac 0.5
vin inn 0 dc 0.8 ac 0.5 180

* the next stage of the chain, loaded as the chain loads it
xload outp outn nextp nextn ref vdd 0 cml_stage
cl1 nextp 0 {cload}
cl2 nextn 0 {cload}
.control

* input at the output common mode
let vcm = 0.8
repeat 6
  alter vip dc = vcm
  alter vin dc = vcm
  op
  let vcm = (v(outp)+v(outn))/2
end
set level = "$&vcm"
alter vip dc = $level
alter vin dc = $level

ac dec 200 10meg 100g
let gain = (v(outp)-v(outn))/(v(inp)-v(inn))
let yin = (i(vin)-i(vip))/(v(inp)-v(inn))
set wr_singlescale
set wr_vecnames
wrdata ac_response.txt gain yin

* the same netlist with every spiral shorted, at the same input level
alterparam spirals_shorted=1
reset
alter vip dc = $level
alter vin dc = $level
ac dec 200 10meg 100g
let gain = (v(outp)-v(outn))/(v(inp)-v(inn))
let yin = (i(vin)-i(vip))/(v(inp)-v(inn))
wrdata ac_shorted.txt gain yin
.endc
.end
