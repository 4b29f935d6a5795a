model_groups: group capacitances of both arrays
.include spice/cdac.spice

* Each top plate is held at VCM and VCM carries the AC drive, so only the
* groups left on VCM move charge into the top source. With every group on
* VREFP that is the dummy alone, and each group in turn is then taken back to
* VCM and measured less the dummy.

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vrefp vrefp 0 {vref}
vcm vcm 0 dc {vcm} ac 1
vtop_p top_p 0 {vcm}
vtop_n top_n 0 {vcm}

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
xcdac_p vdd 0 vrefp vcm 0 top_p up8 up7 up6 up5 up4 up3 up2 up1 up0
+ 0 0 0 0 0 0 0 0 0 cdac
xcdac_n vdd 0 vrefp vcm 0 top_n up8 up7 up6 up5 up4 up3 up2 up1 up0
+ 0 0 0 0 0 0 0 0 0 cdac

.control
let omega = 2*pi*100e3
op
set supply = "$&v(vdd)"
setplot const
echo "* group capacitances in F, side group value" > model_groups.txt

* DUMMY
ac lin 1 100k 100k
let dummy_p = imag(i(vtop_p))/omega
let dummy_n = imag(i(vtop_n))/omega
echo "p dummy $&dummy_p" >> model_groups.txt
echo "n dummy $&dummy_n" >> model_groups.txt
set dummy_p = "$&dummy_p"
set dummy_n = "$&dummy_n"
setplot const

* GROUPS 8 TO 0
let group = 8
while group ge 0
  set name = "$&group"
  alter vup$name dc = 0
  ac lin 1 100k 100k
  let cap_p = imag(i(vtop_p))/omega - $dummy_p
  let cap_n = imag(i(vtop_n))/omega - $dummy_n
  echo "p $name $&cap_p" >> model_groups.txt
  echo "n $name $&cap_n" >> model_groups.txt
  alter vup$name dc = $supply
  setplot const
  let group = group - 1
end
.endc
.end
