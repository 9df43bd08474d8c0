* Inverter of the cache tests
.subckt inverter a vgnd vpwr y
MN y a vgnd vgnd nfet w=0.65u l=0.15u
MP y a vpwr vpwr pfet w=1.0u l=0.15u
.ends inverter
