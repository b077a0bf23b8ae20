* two devices, a binned model set and a shared helper subcircuit
.subckt made_nfet d g s b l=1 w=1
mmain d g s b made_nfet_model l={l} w={w}
xguard d b made_diode_wrap
.ends made_nfet
.model made_nfet_model.0 nmos level=54 lmin=0 lmax=1 vth0={0.4+vth_shift}
.model made_nfet_model.1 nmos level=54 lmin=1 lmax=2
+ vth0={0.45+vth_shift} toxe={4e-9*tox_ratio}
.subckt made_diode_wrap a c
dwrap a c made_diode_model
.ends made_diode_wrap
.model made_diode_model d is=1e-15
.subckt made_pfet d g s b
mmain d g s b made_pfet_model
.ends made_pfet
.model made_pfet_model.0 pmos level=54
