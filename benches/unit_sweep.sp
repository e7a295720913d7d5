* Unit device drive: drain current against |Vds| with the gate fully on

* The sizing tool fills the fields in braces, one run for each process and temperature,
* and writes the deck into build/char/runs/WORKER/sweep.cir, where ngspice -b sweep.cir
* repeats it. Each pad supply gets its own pair of output files, numbered in list order.
.lib "{library}" {process}
.temp {temp}
.options itl1={iterations} itl2={iterations}

* NMOS from drain to ground, PMOS from drain to the pad supply
XN ndrain ngate 0 0 {nfet} W={width} L={length}
VNG ngate 0 0
VND ndrain 0 0

XP pdrain pgate psource psource {pfet} W={width} L={length}
VPS psource 0 0
VPG pgate 0 0
VPD pdrain 0 0

.control
set num_threads=1
set rndseed=1
set wr_singlescale
set wr_vecnames
set index = 0
foreach supply {supplies}
  let steps = ceil($supply/{step} - 1e-6)
  let step = $supply/steps
  alter VNG dc=$supply
  alter VPS dc=$supply
  dc VND 0 $supply $&step
  wrdata nfet_{{$index}}.txt i(VND)
  dc VPD 0 $supply $&step
  wrdata pfet_{{$index}}.txt i(VPD)
  let next = $index + 1
  set index = $&next
end
quit
.endc
.end
