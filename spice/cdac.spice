.subckt cdac VDD VSS VREFP VCM VREFN TOP UP8 UP7 UP6 UP5 UP4 UP3 UP2 UP1 UP0 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0

xarray TOP B8 B7 B6 B5 B4 B3 B2 B1 B0 BD cdac_array

* SWITCHES
* Group 8 sets the scale. WM gives about 0.5 kohm at ss_hot, so the VCM path
* adds under 1 ns to the tracking time constant.
* The comparator's kickback on each top plate settles through the bottom-plate
* switches. When the VREFP and VREFN paths settle it at different rates, the
* decisions shift in proportion to the input (2 LSB at full scale with a
* quarter of this WP and half this WN), so both paths are sized to settle it
* well inside the integration time.
xsw8 VDD VSS VREFP VCM VREFN UP8 DN8 B8 cdac_switch WP=48 WN=5 WM=10

* half the capacitance, half the widths
xsw7 VDD VSS VREFP VCM VREFN UP7 DN7 B7 cdac_switch WP=24 WN=2.5 WM=5
xsw6 VDD VSS VREFP VCM VREFN UP6 DN6 B6 cdac_switch WP=12 WN=1.26 WM=2.5

* WN at twice the 0.42 um minimum for groups 5 and 4
xsw5 VDD VSS VREFP VCM VREFN UP5 DN5 B5 cdac_switch WP=6 WN=0.84 WM=1.25
xsw4 VDD VSS VREFP VCM VREFN UP4 DN4 B4 cdac_switch WP=3 WN=0.84 WM=0.63

* all at the 0.42 um minimum
xsw3 VDD VSS VREFP VCM VREFN UP3 DN3 B3 cdac_switch WP=0.42 WN=0.42 WM=0.42
xsw2 VDD VSS VREFP VCM VREFN UP2 DN2 B2 cdac_switch WP=0.42 WN=0.42 WM=0.42
xsw1 VDD VSS VREFP VCM VREFN UP1 DN1 B1 cdac_switch WP=0.42 WN=0.42 WM=0.42
xsw0 VDD VSS VREFP VCM VREFN UP0 DN0 B0 cdac_switch WP=0.42 WN=0.42 WM=0.42

* dummy unit, held at VCM
xswd VDD VSS VREFP VCM VREFN VSS VSS BD cdac_switch WP=0.42 WN=0.42 WM=0.42

.ends cdac
