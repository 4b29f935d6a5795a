cdac_settle: 256-unit group stepped from VCM to VREFP and to VREFN, top plate settling

.include spice/cdac.spice

* SUPPLIES AND BENCH REFERENCE
vdd vdd 0 {vdd}
vrefp vrefp 0 {vref}
vcm vcm 0 {vcm}

* CONTROL DRIVERS
* 50 ohm sources with 1 ns edges into kit inverters, so UP8 and DN8 reach the
* switch with a gate's edge. UP8 rises at 20 ns and falls at 120 ns, DN8 rises at 220 ns.
vupin upsrc 0 pwl(0 {vdd} 20n {vdd} 21n 0 120n 0 121n {vdd})
rupin upsrc upbar 50
xupdrv upbar 0 0 vdd vdd up8 sky130_fd_sc_hd__inv_2
vdnin dnsrc 0 pwl(0 {vdd} 220n {vdd} 221n 0)
rdnin dnsrc dnbar 50
xdndrv dnbar 0 0 vdd vdd dn8 sky130_fd_sc_hd__inv_2

* ARRAY UNDER TEST
xcdac vdd 0 vrefp vcm 0 top up8 0 0 0 0 0 0 0 0 dn8 0 0 0 0 0 0 0 0 cdac

* TOP-PLATE LOAD
* The off sampling switch and the comparator in reset, as in sar_core.
vinput input_source 0 0.9
rinput input_source input 200
vlow low 0 0
xsample vdd 0 low input top bootstrap_switch
xcomparator vdd 0 low low top input outp outn comparator

* The top plate floats after sampling, so it starts from the input common mode by .ic.
.ic v(top)=0.9

.control
tran 0.02n 320n 0 0.02n

let lsb = 2.4/1024
let band = 0.25*lsb
let hold = 20n

* UP STEP: VCM TO VREFP
let upwin = (time ge 20n) * (time le 120n)
let upedge = vecmin(time + 1*(v(up8) lt vdd/2) + 1*(upwin eq 0))
let uptail = (time ge 100n) * (time le 120n)
let upfinal = mean(v(top)*uptail)/mean(uptail)
let upstart = mean(v(top)*(time ge 10n)*(time le 19n))/mean((time ge 10n)*(time le 19n))
let uplast = vecmax(time * (abs(v(top) - upfinal) gt band) * upwin)

* DN STEP: VCM TO VREFN
let dnwin = (time ge 220n) * (time le 320n)
let dnedge = vecmin(time + 1*(v(dn8) lt vdd/2) + 1*(dnwin eq 0))
let dntail = (time ge 300n) * (time le 320n)
let dnfinal = mean(v(top)*dntail)/mean(dntail)
let dnstart = mean(v(top)*(time ge 200n)*(time le 219n))/mean((time ge 200n)*(time le 219n))
let dnlast = vecmax(time * (abs(v(top) - dnfinal) gt band) * dnwin)

let step_up_mv = (upfinal - upstart)*1e3
let step_dn_mv = (dnstart - dnfinal)*1e3
print step_up_mv step_dn_mv

* A step under 200 mV means the switch never moved the plate. A tail still
* outside the band in the last 20 ns of a window means it never settled.
let upgood = (step_up_mv gt 200) * (uplast lt 120n - hold) * (upedge lt 120n)
let dngood = (step_dn_mv gt 200) * (dnlast lt 320n - hold) * (dnedge lt 320n)

if upgood
  let settle_up_ns = (uplast - upedge)*1e9
  print settle_up_ns
else
  echo "settle_up: no figure, the VREFP step did not settle in its window"
end
if dngood
  let settle_dn_ns = (dnlast - dnedge)*1e9
  print settle_dn_ns
else
  echo "settle_dn: no figure, the VREFN step did not settle in its window"
end
if upgood * dngood
  let settle_ns = settle_up_ns
  if settle_dn_ns gt settle_up_ns
    let settle_ns = settle_dn_ns
  end
  print settle_ns
end
.endc

.end
