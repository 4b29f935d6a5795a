array_mismatch: group capacitances of both arrays in one mismatch sample

.option klu
.include spice/cdac.spice

* The top plates are held at VCM by the bench and VCM carries the AC
* stimulus, so a group left on VCM while every other group is raised to VREFP
* is the only capacitance the top source sees. The dummy has no select and
* never leaves VCM, so it is measured alone first and taken off every group.
* The top-plate parasitics of sar_core only scale the gain of each side, which
* the straight-line fit in scripts/array_weights.tcl removes.

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vrefp vrefp 0 {vref}
vcm vcm 0 dc {vcm} ac 1
vtopp topp 0 {vcm}
vtopn topn 0 {vcm}

* GROUP SELECTS
vup8 up8 0 {vdd}
vup7 up7 0 {vdd}
vup6 up6 0 {vdd}
vup5 up5 0 {vdd}
vup4 up4 0 {vdd}
vup3 up3 0 {vdd}
vup2 up2 0 {vdd}
vup1 up1 0 {vdd}
vup0 up0 0 {vdd}

* ARRAYS
xcdac_p vdd 0 vrefp vcm 0 topp up8 up7 up6 up5 up4 up3 up2 up1 up0
+ 0 0 0 0 0 0 0 0 0 cdac
xcdac_n vdd 0 vrefp vcm 0 topn up8 up7 up6 up5 up4 up3 up2 up1 up0
+ 0 0 0 0 0 0 0 0 0 cdac

.control
* 100 kHz is far below the slowest switch pole (about 100 MHz), so the
* imaginary part of the top current is the group capacitance to within 1e-6.
let omega = 2*pi*100e3
op
set supply = "$&v(vdd)"
setplot const
echo "* group capacitances in F, side group value" > array_groups.txt

* DUMMY: every group on VREFP
ac lin 1 100k 100k
let dummy_p = imag(i(vtopp))/omega
let dummy_n = imag(i(vtopn))/omega
echo "p dummy $&dummy_p" >> array_groups.txt
echo "n dummy $&dummy_n" >> array_groups.txt
set dummy_p = "$&dummy_p"
set dummy_n = "$&dummy_n"
setplot const

* GROUPS 8 TO 0
let group = 8
while group ge 0
  set name = "$&group"
  alter vup$name dc = 0
  ac lin 1 100k 100k
  let cap_p = imag(i(vtopp))/omega - $dummy_p
  let cap_n = imag(i(vtopn))/omega - $dummy_n
  echo "p $name $&cap_p" >> array_groups.txt
  echo "n $name $&cap_n" >> array_groups.txt
  alter vup$name dc = $supply
  setplot const
  let group = group - 1
end
.endc
.end
