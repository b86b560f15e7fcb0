Second review of the plan
=========================

Cases from the second review of the plan (issue "Cases from a second review of
the plan") that held for the plan. Each entry says what fails, how the project
takes it up, and its state.

Case 1: EN rising just before a CLKIN edge loses the non-overlap gap
--------------------------------------------------------------------

What fails. In the plan's NOC (The NOC circuit), EN goes straight into both
NAND3 gates. Both phases rest low with both chain outputs (FB_A, FB_B) high.
If EN rises while CLKIN is high and CLKIN falls less than one chain delay
later, the CLK side's NAND has already sent a short low pulse into its chain,
while FB_A is still high. The CLKB side's NAND then fires at once. Both pulses
travel down their chains together, so CLKB rises about one driver delay after
CLK falls: the gap is near 0 ns instead of at least 1.5 ns, and a runt pulse
can follow. A CLKIN rise does the same with the sides swapped. The brown-out
monitor drives EN with no relation to CLKIN, so a start-up can land in this
window. Bench tran holds EN high and bench disable holds it low, so no planned
row sees it.

Held for the plan: yes, by reading the circuit of The NOC circuit against the
case's timing (chain delay 1.4 ns, EN at 0 ns, CLKIN falling at 0.75 ns).
Nothing was simulated: the NOC is not built yet.

Rule for the NOC (issue "NOC schematic, Hdl21 netlister, benches ..."). EN
reaches the NAND3 gates only through a two-flop synchroniser clocked by CLKIN
and cleared at once (asynchronously) when EN is low. A released EN then
changes just after a CLKIN edge, half a period (25 ns at 20 MHz) before the
next one, which is far longer than the chain delay. EN low still forces both
phases low at once through the clear. The flops are our own transistor cells,
signed off in signoff/prims.toml like the inverter and NAND.

Bench. A bench that steps EN's rise across one CLKIN period (a fixed count of
steps) and prints the least gap of every step, both gaps, as a row of the
project's own configuration: ``noc:spec:gap_en_step``, with the
specification's 1.5 ns as its bound.

State: not built yet. The row stands in signoff/pending as
``noc:spec:gap_en_step``.
