* Slow devices
.model nfet nmos level=1 vto=0.58 kp=100u lambda=0.02
.model pfet pmos level=1 vto=-0.58 kp=32u lambda=0.02
