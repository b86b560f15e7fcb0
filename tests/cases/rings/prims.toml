# Guard rings of the ringed primitives
#
# Each ringed cell holds its devices in one closed tap ring of the body's kind, which is
# the body tie. pair_gr is pair inside a second p+ ring from natep prim ring, so its
# devices sit in two.

[cell.pair.kinds]
NMOS = "p+"
PMOS = "n+"

[[cell.pair.group]]
name = "pair"
select = {kind = "NMOS"}
rings = ["p+"]

[cell.pair_gr.kinds]
NMOS = "p+"
PMOS = "n+"

[[cell.pair_gr.group]]
name = "pair"
select = {kind = "NMOS"}
rings = ["p+", "p+"]

[cell.pairp_w4_m4.kinds]
NMOS = "p+"
PMOS = "n+"

[[cell.pairp_w4_m4.group]]
name = "pair"
select = {kind = "PMOS"}
rings = ["n+"]

[cell.pair_w5_m8.kinds]
NMOS = "p+"
PMOS = "n+"

[[cell.pair_w5_m8.group]]
name = "pair"
select = {kind = "NMOS"}
rings = ["p+"]

[cell.mirror.kinds]
NMOS = "p+"
PMOS = "n+"

[[cell.mirror.group]]
name = "mirror"
select = {kind = "NMOS"}
rings = ["p+"]

[cell.centroid_w1_m8.kinds]
NMOS = "p+"
PMOS = "n+"

[[cell.centroid_w1_m8.group]]
name = "array"
select = {kind = "NMOS"}
rings = ["p+"]
