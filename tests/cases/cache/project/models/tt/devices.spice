* Typical devices
.model nfet nmos level=1 vto=0.50 kp=120u lambda=0.02
.model pfet pmos level=1 vto=-0.50 kp=40u lambda=0.02
