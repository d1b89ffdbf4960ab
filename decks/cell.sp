* {{cell}} characterisation testbench
.include {{netlist}}
{{params}}
{{options}}

* input drivers: a straight ramp from rail to rail whose 20% to 80% time is slew
{{drivers}}

* supplies
Vvpwr VPWR 0 {{vdd}}
Vvpb VPB 0 {{vdd}}
Vvgnd VGND 0 0
Vvnb VNB 0 0

Xdut {{ports}} {{cell}}

* output loads
{{loads}}
