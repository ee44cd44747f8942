# Gate netlist with floating supplies

The first gate netlist of the trim register from Yosys' write_spice gave
every cell instance its supply and body pins as unconnected nets (_NC0 to
_NC59), and no .SUBCKT line around the register. Cells mapped from Liberty
have no supply pins, and `add -global_input` adds ports only to modules
that are not black boxes, so it left the cells alone. With -top, or with
the top attribute still set, write_spice writes the top module flat.

Fix: rtl/gates.tcl connects VPWR and VPB to the register's vdd port and
VGND and VNB to vss, instance by instance, then reads stubs of the cells
with their ports in the kit's SPICE order, and clears the top attribute
before write_spice. The netlist's instance lines were checked against the
kit's .subckt lines for every cell used.
