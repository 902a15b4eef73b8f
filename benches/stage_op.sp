* cml_stage operating point
.param itail=2.5m
vdd vdd 0 {vdd}
vref vddr 0 {vdd}
iref vddr ref {itail/5}
xref ref ref 0 0 sg13_lv_nmos w=8u l=0.26u ng=2
xdut inp inn outp outn ref vdd 0 cml_stage
vip inp 0 dc 0.8
vin inn 0 dc 0.8
cl1 outp 0 {cload}
cl2 outn 0 {cload}
.control
op
let vcm = (v(outp)+v(outn))/2
alter vip dc = vcm
alter vin dc = vcm
op
let vcm = (v(outp)+v(outn))/2
alter vip dc = vcm
alter vin dc = vcm
op
let out_cm = (v(outp)+v(outn))/2
let tail_vds = v(xdut.tail)
let idd_ma = -i(vdd)*1000
print out_cm tail_vds idd_ma
.endc
.end
