*ng_script
* ============================================================================
* window.ctl : measured input period of a transient run
* ============================================================================
*
* Sourced by the measurement scripts, each of which reads:
*
*   time              scale of the current plot                 vector
*   measure_start     start of the measured period, s           variable
*   measure_period    input period, s                           variable
*
* and leaves the window limits measure_t0 and measure_t1 (vectors, s) in
* the current plot. A fault prints a line starting with "measure error:"
* and ends ngspice with exit code 1, before any figure is printed.
*
* The scripts source each other by name, so the bench must set sourcepath
* to this folder. Each one starts with *ng_script, because source would
* otherwise load the file as a circuit in place of the bench's own.

.control

* settings
if $?measure_start = 0
  echo "measure error: measure_start is not set"
  quit 1
end
if $?measure_period = 0
  echo "measure error: measure_period is not set"
  quit 1
end

* scale
set measure_found = "$?&time"
if $measure_found = 0
  echo "measure error: no vector time in plot $curplot"
  quit 1
end
if vecmax(not (abs(time) lt 1e30)) gt 0
  echo "measure error: time holds a value that is not finite"
  quit 1
end

* window limits
unlet measure_t0 measure_t1
let measure_t0 = $measure_start
let measure_t1 = $measure_start + $measure_period
set measure_found = "$?&measure_t1"
if $measure_found = 0
  echo "measure error: measure_start or measure_period is not a number"
  quit 1
end
if measure_t1 le measure_t0
  echo "measure error: measure_period is not positive"
  quit 1
end

* coverage
let measure_first = time[0]
let measure_last = time[length(time) - 1]
if measure_first gt measure_t0
  echo "measure error: the run starts at $&measure_first s, after the window start $&measure_t0 s"
  quit 1
end
if measure_last lt measure_t1 - 1e-6*(measure_t1 - measure_t0)
  echo "measure error: the run ends at $&measure_last s, inside the window $&measure_t0 s to $&measure_t1 s"
  quit 1
end

* A run that stops within rounding of the window end is taken as covering
* it, so the end is moved onto its last sample.
if measure_t1 gt measure_last
  let measure_t1 = measure_last
end

.endc
