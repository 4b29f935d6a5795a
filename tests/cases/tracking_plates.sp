tracking measure on two RC plates with known time constants
.param tau_p=10n tau_n=10n
.param start_p=1.5 start_n=0.3 final_p=0.3 final_n=1.5
.param step_at=300.5n bump=0 sample_high={vdd}

* SAMPLE AND PLATE DRIVES
* Each plate follows its drive through 1 kohm. The drives step when sample
* crosses half way, and bump adds a 2 ns pulse on the N drive at 400.5 ns.
vdd vdd 0 {vdd}
vsample sample_source 0 pwl(0 0 300n 0 301n {sample_high})
vdrive_p drive_p 0 pwl(0 {start_p} {step_at} {start_p} {step_at+1p} {final_p})
vdrive_n drive_n 0 pwl(0 {start_n} {step_at} {start_n} {step_at+1p} {final_n}
+ 400.5n {final_n} 400.501n {final_n+bump} 402.5n {final_n+bump} 402.501n {final_n})
xcore drive_p drive_n sample_source tracking_plates

.subckt tracking_plates drive_p drive_n sample_source
rsample sample_source sample 1k
rp drive_p topp 1k
cp topp 0 {tau_p/1k}
rn drive_n topn 1k
cn topn 0 {tau_n/1k}
.ends
