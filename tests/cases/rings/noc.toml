# Guard rings of the NOC at its default sizes (delay_stages 4, drive 8)
#
# Each side holds the delay chain in a p+ ring on VSS inside an n+ ring on VDD, and the
# driver, all three stages, in a pair of its own. Every finger is one NMOS and one PMOS gate.
# The NAND3, the input inverter and the synchroniser are not ringed.

# 2 sides x 4 inverters x 2 gates = 16, in 2 sides x 2 rings = 4
[[group]]
name = "delay chain"
cells = ["noc_delay"]
devices = 16
rings = 4

# 2 sides x (1 + 2 + 8) fingers x 2 gates = 44, in 2 sides x 2 rings = 4
[[group]]
name = "driver"
cells = ["noc_drv1", "noc_drv2", "noc_drv3"]
devices = 44
rings = 4
