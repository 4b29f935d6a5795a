noise_xcheck: decisions with seeded device noise, to check comp_noise

* Outside CI. build/noise_xcheck/sources.inc is written from one comp_noise
* run (make noise-xcheck gives each corner a copy of this deck with its own
* file) by scripts/noise_xcheck.tcl: a seeded Gaussian current across each
* device, sized from the densities that comp_noise read, and the inputs and
* run count as DC sources that the control section reads back.

.include benches/comp_stage.inc
.include build/noise_xcheck/sources.inc

* SUPPLIES AND CLOCK
vdd vdd 0 {vdd}
vrefp vrefp 0 {vref}
vcm vcm 0 {vcm}
vclk clk_src 0 pulse(0 {vdd} 2.2n 1n 1n 30.25n 62.5n)
rclk clk_src clk 50
ven en 0 {vdd}
vsample sample_source 0 pwl(0 {vdd} 0.2n {vdd} 1.2n 0)
rsample sample_source sample 50

* INPUTS
* The same sources and timing as benches/comp_noise.sp, whose instants the
* sources file follows.
vp inp_common 0 dc 0.9
vn inn_common 0 dc 0.9
vdp inp_src inp_common dc 0
vdn inn_common inn_src dc 0

xstage vdd clk en sample inp_src inn_src q vrefp vcm comp_stage
.ic v(q)=0

.control
option noinit
set lp = xstage.xcore.xcomparator.lp
set ln = xstage.xcore.xcomparator.ln
save v(vdd) v($lp) v($ln) v(xcheck_level1) v(xcheck_level2) v(xcheck_level3) v(xcheck_level4)
+ v(xcheck_runs) v(xcheck_end)

* SETTINGS FROM THE SOURCES FILE
op
let runs = v(xcheck_runs)
let t_end = v(xcheck_end)
let resolved = 0.5*v(vdd)
let level1 = v(xcheck_level1)
let level2 = v(xcheck_level2)
let level3 = v(xcheck_level3)
let level4 = v(xcheck_level4)
set runs = "$&runs"
set t_end = "$&t_end"
let t_stop = t_end + 50p
set t_stop = "$&t_stop"
set resolved = "$&resolved"
set levels = ( "$&level1" "$&level2" "$&level3" "$&level4" )
echo "" > decisions.txt

* DECISIONS
* No reset between runs, so each transient draws the next values of the
* seeded stream, and a rerun of the deck repeats every draw.
set unresolved = 0
set failed = 0
foreach level 1 2 3 4
  setplot const
  let input = $levels[$level]
  let half_input = input/2
  alter vdp dc = $&half_input
  alter vdn dc = $&half_input
  let ones = 0
  let run = 0
  while run lt $runs
    * The transient runs one step past the decision, since its last point
    * can fall a rounding short of t_end.
    tran 50p $t_stop
    let split = v($lp) - v($ln)
    let split_end = 1e9
    meas tran split_end find split at=$t_end
    set split_end = "$&split_end"
    setplot const
    if $split_end gt 1e8
      echo "run $&run at $&input: no split at the end, no figure"
      set failed = 1
    end
    if abs($split_end) lt $resolved
      echo "run $&run at $&input: split $split_end at the end, unresolved"
      set unresolved = 1
    end
    if $split_end gt 0
      let ones = ones + 1
    end
    let run = run + 1
    destroy all
  end
  echo "decision $&input $&ones $&run" >> decisions.txt
end
if $unresolved | $failed
  echo "unresolved or failed decisions: no figure"
  echo "void" >> decisions.txt
end
.endc
.end
