# Guard rings of the NOC, at every size
#
# Each side holds its delay chain in a p+ ring on VSS inside an n+ ring on VDD, and its
# driver, all three stages, in a pair of its own. The NAND3, the input inverter and the
# synchroniser are not ringed. A group is found by the gates that only it has, and every
# device in the innermost ring around those gates belongs to it.

# Ring kind around each device kind
[kinds]
NMOS = "p+"
PMOS = "n+"

# The delay stages are 1.05 um long, every other gate 0.15 um
[[group]]
name = "delay chain"
select = {length_min = 0.5}
rings = ["p+", "n+"]

# Driver fingers are 2 um (NMOS) and 2.5 or 5 um (PMOS) wide, every other gate at most
# 1.68 um. The first stage's 1 um NMOS is held by the same rings.
[[group]]
name = "driver"
select = {width_min = 2.0}
rings = ["p+", "n+"]
