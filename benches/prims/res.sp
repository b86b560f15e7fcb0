* Resistance of the res_xhigh_po cells
* 0.1 V across each resistor with its substrate tie at 0 V. That is small enough that the kit's
* voltage coefficients of the body and heads move no value by more than 0.01%. The post step
* (benches/prims/devices_post.py res) prints the hand values, errors and pair ratios.
.param vhead=0.1
Vw035_l10 w035_l10 0 {vhead}
Xres_w035_l10 w035_l10 0 0 res_w035_l10
Vw141_l20 w141_l20 0 {vhead}
Xres_w141_l20_s4 w141_l20 0 0 res_w141_l20_s4
Vw141_a w141_a 0 {vhead}
Vw141_b w141_b 0 {vhead}
Xrpair_w141_r4 w141_a 0 w141_b 0 0 rpair_w141_r4
Vw069_a w069_a 0 {vhead}
Vw069_b w069_b 0 {vhead}
Xrpair_w069_r2 w069_a 0 w069_b 0 0 rpair_w069_r2
.control
set num_threads=1
op

* Check the operating point before reading it
* Each test is written so that a missing vector falls to its else branch.
let solved = length(v(w035_l10))
if solved = 1
  echo operating point: found
else
  echo no resistance: no operating point
  quit 1
end

* Treat a resistor outside 1 kohm to 10 Mohm as open, shorted or miswired
foreach head w035_l10 w141_l20 w141_a w141_b w069_a w069_b
  let ohm = v($head) / -i(v$head)
  if ohm > 1e3
    echo $head: over 1 kohm
  else
    echo no resistance: $head sees under 1 kohm or a reversed current
    quit 1
  end
  if ohm < 1e7
    echo $head: under 10 Mohm
  else
    echo no resistance: $head sees over 10 Mohm
    quit 1
  end
end

* Print each resistance
let r_res_w035_l10_ohm = v(w035_l10) / -i(vw035_l10)
let r_res_w141_l20_s4_ohm = v(w141_l20) / -i(vw141_l20)
let r_rpair_w141_r4_a_ohm = v(w141_a) / -i(vw141_a)
let r_rpair_w141_r4_b_ohm = v(w141_b) / -i(vw141_b)
let r_rpair_w069_r2_a_ohm = v(w069_a) / -i(vw069_a)
let r_rpair_w069_r2_b_ohm = v(w069_b) / -i(vw069_b)
echo r_res_w035_l10_ohm = $&r_res_w035_l10_ohm
echo r_res_w141_l20_s4_ohm = $&r_res_w141_l20_s4_ohm
echo r_rpair_w141_r4_a_ohm = $&r_rpair_w141_r4_a_ohm
echo r_rpair_w141_r4_b_ohm = $&r_rpair_w141_r4_b_ohm
echo r_rpair_w069_r2_a_ohm = $&r_rpair_w069_r2_a_ohm
echo r_rpair_w069_r2_b_ohm = $&r_rpair_w069_r2_b_ohm
.endc
.end
