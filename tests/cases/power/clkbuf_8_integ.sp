* clkbuf_8 energy of one input edge by ngspice's own integrals
* The ctest PowerReference.MatchesNgspiceIntegrals renders this deck for a
* rising and a falling edge of A and compares the energy that it computes
* from these measurements with the power bench's own reference energy at the
* same point. The ramp runs from rail to rail, and its 20% to 80% time is slew.
{{models}}
.include {{netlist}}
.param slew=0.122474n t0=0.1n load=0.0213205p
.option num_threads=1

Vin_A A 0 pwl(0 {{from}} {t0} {{from}} {t0+slew/0.6} {{to}})
Vvpwr VPWR 0 1.8
Vvpb VPB 0 1.8
Vvgnd VGND 0 0
Vvnb VNB 0 0
Xdut A VGND VNB VPB VPWR X sky130_fd_sc_hd__clkbuf_8
Vload_X X X_load 0
Cload_X X_load 0 {load}

.tran 1p 12n

* input midpoint, supply charge from the edge start, load charge
.meas tran tmid when v(A)=0.9 cross=1
.meas tran qpwr integ i(Vvpwr) from=0.1n to=12n
.meas tran qpb integ i(Vvpb) from=0.1n to=12n
.meas tran qload integ i(Vload_X) from=0.1n to=12n

* static currents before the edge and at the end of the run
.meas tran ipwr_before avg i(Vvpwr) from=0.05n to=0.1n
.meas tran ipb_before avg i(Vvpb) from=0.05n to=0.1n
.meas tran ipwr_after avg i(Vvpwr) from=9n to=12n
.meas tran ipb_after avg i(Vvpb) from=9n to=12n
.end
