* VBE and delta-VBE of the PNP cells
* 1 uA into each emitter with the base and collector at 0 V, so that the base-collector junction is
* at zero bias and the forward Early effect drops out. In pnp_r8 the unit E1 and the eight units of
* E8 carry equal currents, 1:8 in density. The post step (benches/prims/devices_post.py pnp) prints
* the hand values and errors.
.param iemitter=1u
Iunit 0 unit_e {iemitter}
Xpnp 0 0 unit_e pnp
Ie1 0 r8_e1 {iemitter}
Ie8 0 r8_e8 {iemitter}
Xpnp_r8 r8_e1 r8_e8 0 0 pnp_r8
.control
set num_threads=1
op

* Check the operating point before reading it
* Each test is written so that a missing vector falls to its else branch.
let solved = length(v(unit_e))
if solved = 1
  echo operating point: found
else
  echo no vbe: no operating point
  quit 1
end

* Treat an emitter outside 0.3 to 1 V as an open or shorted junction
foreach emitter unit_e r8_e1 r8_e8
  if v($emitter) > 0.3
    echo $emitter: over 0.3 V
  else
    echo no vbe: $emitter is under 0.3 V
    quit 1
  end
  if v($emitter) < 1
    echo $emitter: under 1 V
  else
    echo no vbe: $emitter is over 1 V
    quit 1
  end
end

* Print VBE and delta-VBE
let vbe_pnp_mv = v(unit_e) * 1e3
let dvbe_mv = (v(r8_e1) - v(r8_e8)) * 1e3
echo vbe_pnp_mv = $&vbe_pnp_mv
echo dvbe_mv = $&dvbe_mv
.endc
.end
