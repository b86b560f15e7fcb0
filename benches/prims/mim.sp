* Capacitance of the MiM cells
* 1 V AC on one top plate at a time, every other net at 0 V, and the current out of the bottom
* plate read at 1 MHz, where the plates' series resistance (tens of ohms against over 300 kohm of
* reactance) moves no value by more than 0.01%. Each pair is placed twice, once for each side. The
* post step (benches/prims/devices_post.py mim) prints the hand values, errors and pair ratios.
Vw5_top w5_top 0 dc 0 ac 1
Vw5_bot w5_bot 0 0
Xmim_w5 w5_top w5_bot mim_w5
Vw20_top w20_top 0 dc 0 ac 1
Vw20_bot w20_bot 0 0
Xmim_w20_l10 w20_top w20_bot mim_w20_l10
Vw5a_top w5a_top 0 dc 0 ac 1
Vw5a_bot w5a_bot 0 0
Xcpair_w5_r1_a w5a_top 0 w5a_bot cpair_w5_r1
Vw5b_top w5b_top 0 dc 0 ac 1
Vw5b_bot w5b_bot 0 0
Xcpair_w5_r1_b 0 w5b_top w5b_bot cpair_w5_r1
Vw4a_top w4a_top 0 dc 0 ac 1
Vw4a_bot w4a_bot 0 0
Xcpair_w4_r2_a w4a_top 0 w4a_bot cpair_w4_r2
Vw4b_top w4b_top 0 dc 0 ac 1
Vw4b_bot w4b_bot 0 0
Xcpair_w4_r2_b 0 w4b_top w4b_bot cpair_w4_r2
.control
set num_threads=1
ac lin 1 1meg 1meg

* Check the sweep before reading it
* Each test is written so that a missing vector falls to its else branch.
let points = length(frequency)
if points = 1
  echo sweep: one frequency
else
  echo no capacitance: the AC run did not complete
  quit 1
end

* Treat a capacitance outside 1 fF to 10 pF, or a current not led by 90 degrees, as a broken cell
let omega = 2 * pi * real(frequency)
foreach meter vw5_bot vw20_bot vw5a_bot vw5b_bot vw4a_bot vw4b_bot
  let current = i($meter)
  let farad = imag(current) / omega
  let lossy = abs(real(current)) / abs(imag(current))
  if farad > 1e-15
    echo $meter: over 1 fF
  else
    echo no capacitance: $meter couples under 1 fF to its bottom plate, or with the wrong sign
    quit 1
  end
  if farad < 1e-11
    echo $meter: under 10 pF
  else
    echo no capacitance: $meter couples over 10 pF to its bottom plate
    quit 1
  end
  if lossy < 1e-3
    echo $meter: a pure capacitance
  else
    echo no capacitance: $meter shows a loss over 0.1% of its reactance
    quit 1
  end
end

* Print each capacitance
let c_mim_w5_ff = imag(i(vw5_bot)) / omega * 1e15
let c_mim_w20_l10_ff = imag(i(vw20_bot)) / omega * 1e15
let c_cpair_w5_r1_a_ff = imag(i(vw5a_bot)) / omega * 1e15
let c_cpair_w5_r1_b_ff = imag(i(vw5b_bot)) / omega * 1e15
let c_cpair_w4_r2_a_ff = imag(i(vw4a_bot)) / omega * 1e15
let c_cpair_w4_r2_b_ff = imag(i(vw4b_bot)) / omega * 1e15
echo c_mim_w5_ff = $&c_mim_w5_ff
echo c_mim_w20_l10_ff = $&c_mim_w20_l10_ff
echo c_cpair_w5_r1_a_ff = $&c_cpair_w5_r1_a_ff
echo c_cpair_w5_r1_b_ff = $&c_cpair_w5_r1_b_ff
echo c_cpair_w4_r2_a_ff = $&c_cpair_w4_r2_a_ff
echo c_cpair_w4_r2_b_ff = $&c_cpair_w4_r2_b_ff
.endc
.end
