* VBE and delta-VBE of the PNP cells
* 2 uA into each emitter with the base and collector at 0 V, so that the base-collector junction is
* at zero bias and the forward Early effect drops out. In pnp_r8 the unit E1 and the eight units of
* E8 carry equal currents, 1:8 in density. An E8 unit then runs at 0.25 uA, 0.0216 uA/um2 of its
* 11.56 um2 emitter, twice the 0.01 uA/um2 below which the kit's pnp_05v5 models do not hold.
* The post step (benches/prims/devices_post.py pnp) prints the least unit density from the
* emitter currents read here, the hand values and the errors.
.param iemitter=2u
Iunit 0 unit_s {iemitter}
Vunit unit_s unit_e 0
Xpnp 0 0 unit_e pnp
Ie1 0 r8_s1 {iemitter}
Ve1 r8_s1 r8_e1 0
Ie8 0 r8_s8 {iemitter}
Ve8 r8_s8 r8_e8 0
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

* Print the emitter currents
let ie_pnp_ua = i(vunit) * 1e6
let ie_e1_ua = i(ve1) * 1e6
let ie_e8_ua = i(ve8) * 1e6
echo ie_pnp_ua = $&ie_pnp_ua
echo ie_e1_ua = $&ie_e1_ua
echo ie_e8_ua = $&ie_e8_ua
.endc
.end
