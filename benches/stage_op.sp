* cml_stage operating point
* one tail unit's reference; the tail runs at a lower Vds than this diode, so it draws under five times it
.param iunit=0.5m
vdd vdd 0 {vdd}
vref vddr 0 {vdd}
iref vddr ref {iunit}
xref ref ref 0 0 sg13_lv_nmos w=8u l=0.26u ng=2
xdut inp inn outp outn ref vdd 0 cml_stage
vip inp 0 dc 0.8
vin inn 0 dc 0.8
cl1 outp 0 {cload}
cl2 outn 0 {cload}
.control

* input at the output common mode
let vcm = 0.8
repeat 6
  alter vip dc = vcm
  alter vin dc = vcm
  op
  let vcm = (v(outp)+v(outn))/2
end
alter vip dc = vcm
alter vin dc = vcm
op
let out_cm = (v(outp)+v(outn))/2
let tail_vds = v(xdut.tail)
print out_cm tail_vds

* supply current over 0 and +-0.4 V differential
set best = 0
foreach half -0.2 0 0.2
  alter vip dc = vcm + $half
  alter vin dc = vcm - $half
  op
  let current = -i(vdd)*1000
  if current > $best
    set best = "$&current"
  end
end
let idd_ma = $best
print idd_ma

* input at the ends of a ctle's output range
let level = v(vdd) - 0.38
set vcm_lo = "$&level"
let level = v(vdd) - 0.27
set vcm_hi = "$&level"
alter vip dc = $vcm_lo
alter vin dc = $vcm_lo
op
let tail_vds_ctle_lo = v(xdut.tail)
print tail_vds_ctle_lo
set best = 0
foreach half -0.2 0 0.2
  alter vip dc = $vcm_lo + $half
  alter vin dc = $vcm_lo - $half
  op
  let current = -i(vdd)*1000
  if current > $best
    set best = "$&current"
  end
end
let idd_ma_ctle_lo = $best
print idd_ma_ctle_lo

alter vip dc = $vcm_hi
alter vin dc = $vcm_hi
op
let tail_vds_ctle_hi = v(xdut.tail)
print tail_vds_ctle_hi
set best = 0
foreach half -0.2 0 0.2
  alter vip dc = $vcm_hi + $half
  alter vin dc = $vcm_hi - $half
  op
  let current = -i(vdd)*1000
  if current > $best
    set best = "$&current"
  end
end
let idd_ma_ctle_hi = $best
print idd_ma_ctle_hi
.endc
.end
