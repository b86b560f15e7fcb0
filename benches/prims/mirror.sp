* Current ratio of the 1:4 mirror
* 20 uA into the two reference fingers (W/L 4) gives about 0.18 V of overdrive. That is strong
* inversion (gm/I about 9 /V), where threshold mismatch moves the ratio less, and the reference
* still sits between 0.74 and 0.83 V over the corners, leaving room for a PMOS source above it.
.param iin=20u
Vdd vdd 0 {vdd}
Iin vdd in_feed {iin}
Vin_meter in_feed in 0
Eout out_copy 0 in 0 1
Vout_meter out_copy out 0
Xdut in out 0 0 mirror
.control
set num_threads=1
op
let input = i(vin_meter)
let output = i(vout_meter)
let ratio = output / (4 * input)

* Check the operating point before reading it
* Each test is written so that a missing vector falls to its else branch.
let solved = length(v(in))
if solved = 1
  echo operating point: found
else
  echo no ratio: no operating point
  quit 1
end
if v(in) < v(vdd)
  echo reference: takes the input current
else
  echo no ratio: the reference does not take the input current
  quit 1
end
if v(in) > 0
  echo reference: above ground
else
  echo no ratio: the reference is not above ground
  quit 1
end

* Treat a ratio off by more than a factor of two as a broken cell rather than a figure
if ratio > 0.5
  echo output: over twice the input
else
  echo no ratio: the output carries less than twice the input
  quit 1
end
if ratio < 2
  echo output: under eight times the input
else
  echo no ratio: the output carries more than eight times the input
  quit 1
end

let ratio_err_pct = (ratio - 1) * 100
let ratio_err_abs_pct = abs(ratio_err_pct)
echo ratio_err_pct = $&ratio_err_pct
echo ratio_err_abs_pct = $&ratio_err_abs_pct
.endc
.end
