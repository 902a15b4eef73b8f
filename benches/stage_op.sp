* cml_stage operating point
* the tail's reference is eight of its units at iunit each, so the tail mirrors it about two and a half
* times; a softer reference leaves the tail gates too slow to settle after each step
.param iunit=0.12m
vdd vdd 0 {vdd}
vref vddr 0 {vdd}
iref vddr ref {8*iunit}
xref ref ref 0 0 sg13_lv_nmos w=16u l=0.2u ng=2 m=8
xdut inp inn outp outn ref vdd 0 cml_stage
vip inp 0 dc 0.8
vin inn 0 dc 0.8
cl1 outp 0 {cload}
cl2 outn 0 {cload}

* a copy of one tail unit, its drain held at the tail node, reads the model's vdss at the tail's bias;
* extraction renumbers the units inside the stage, so they cannot be probed there
eprobe probe 0 xdut.tail 0 1
xprobe probe ref 0 0 sg13_lv_nmos w=16u l=0.2u ng=2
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
let tail_margin = v(xdut.tail) - @n.xprobe.nsg13_lv_nmos[vdss]
print out_cm tail_vds tail_margin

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
let tail_margin_ctle_lo = v(xdut.tail) - @n.xprobe.nsg13_lv_nmos[vdss]
print tail_vds_ctle_lo tail_margin_ctle_lo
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
let tail_margin_ctle_hi = v(xdut.tail) - @n.xprobe.nsg13_lv_nmos[vdss]
print tail_vds_ctle_hi tail_margin_ctle_hi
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
