* Disabled ebufn_8 leakage with Z floating, tied through 1e15 ohm, held at a rail and forced to its floating level

.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

* Hot corner supply
.param vdd=1.60
.option gmin=1e-18 itl1=500

* Give every bench its own four supply sources so one op solves all of them side by side.
* TE_B and A sit on the bench's own rails, so their pin currents land in the supply sum.

* A high, Z floating
VVPWR_high_float vpwr_high_float 0 {vdd}
VVPB_high_float vpb_high_float 0 {vdd}
VVGND_high_float vgnd_high_float 0 0
VVNB_high_float vnb_high_float 0 0
X_high_float vpwr_high_float vpwr_high_float vgnd_high_float vnb_high_float vpb_high_float vpwr_high_float z_high_float sky130_fd_sc_hd__ebufn_8

* A high, Z through 1e15 ohm to VGND
VVPWR_high_tie_vgnd vpwr_high_tie_vgnd 0 {vdd}
VVPB_high_tie_vgnd vpb_high_tie_vgnd 0 {vdd}
VVGND_high_tie_vgnd vgnd_high_tie_vgnd 0 0
VVNB_high_tie_vgnd vnb_high_tie_vgnd 0 0
X_high_tie_vgnd vpwr_high_tie_vgnd vpwr_high_tie_vgnd vgnd_high_tie_vgnd vnb_high_tie_vgnd vpb_high_tie_vgnd vpwr_high_tie_vgnd z_high_tie_vgnd sky130_fd_sc_hd__ebufn_8
RTIE_high_tie_vgnd z_high_tie_vgnd vgnd_high_tie_vgnd 1e15

* A high, Z through 1e15 ohm to VPWR
VVPWR_high_tie_vpwr vpwr_high_tie_vpwr 0 {vdd}
VVPB_high_tie_vpwr vpb_high_tie_vpwr 0 {vdd}
VVGND_high_tie_vpwr vgnd_high_tie_vpwr 0 0
VVNB_high_tie_vpwr vnb_high_tie_vpwr 0 0
X_high_tie_vpwr vpwr_high_tie_vpwr vpwr_high_tie_vpwr vgnd_high_tie_vpwr vnb_high_tie_vpwr vpb_high_tie_vpwr vpwr_high_tie_vpwr z_high_tie_vpwr sky130_fd_sc_hd__ebufn_8
RTIE_high_tie_vpwr z_high_tie_vpwr vpwr_high_tie_vpwr 1e15

* A high, Z held at 0 V
VVPWR_high_hold_vgnd vpwr_high_hold_vgnd 0 {vdd}
VVPB_high_hold_vgnd vpb_high_hold_vgnd 0 {vdd}
VVGND_high_hold_vgnd vgnd_high_hold_vgnd 0 0
VVNB_high_hold_vgnd vnb_high_hold_vgnd 0 0
X_high_hold_vgnd vpwr_high_hold_vgnd vpwr_high_hold_vgnd vgnd_high_hold_vgnd vnb_high_hold_vgnd vpb_high_hold_vgnd vpwr_high_hold_vgnd z_high_hold_vgnd sky130_fd_sc_hd__ebufn_8
VZ_high_hold_vgnd z_high_hold_vgnd 0 0

* A high, Z held at the supply
VVPWR_high_hold_vpwr vpwr_high_hold_vpwr 0 {vdd}
VVPB_high_hold_vpwr vpb_high_hold_vpwr 0 {vdd}
VVGND_high_hold_vpwr vgnd_high_hold_vpwr 0 0
VVNB_high_hold_vpwr vnb_high_hold_vpwr 0 0
X_high_hold_vpwr vpwr_high_hold_vpwr vpwr_high_hold_vpwr vgnd_high_hold_vpwr vnb_high_hold_vpwr vpb_high_hold_vpwr vpwr_high_hold_vpwr z_high_hold_vpwr sky130_fd_sc_hd__ebufn_8
VZ_high_hold_vpwr z_high_hold_vpwr 0 {vdd}

* A high, Z forced to the floating level
VVPWR_high_force vpwr_high_force 0 {vdd}
VVPB_high_force vpb_high_force 0 {vdd}
VVGND_high_force vgnd_high_force 0 0
VVNB_high_force vnb_high_force 0 0
X_high_force vpwr_high_force vpwr_high_force vgnd_high_force vnb_high_force vpb_high_force vpwr_high_force z_high_force sky130_fd_sc_hd__ebufn_8
VZ_high_force z_high_force 0 0

* A low, Z floating
VVPWR_low_float vpwr_low_float 0 {vdd}
VVPB_low_float vpb_low_float 0 {vdd}
VVGND_low_float vgnd_low_float 0 0
VVNB_low_float vnb_low_float 0 0
X_low_float vgnd_low_float vpwr_low_float vgnd_low_float vnb_low_float vpb_low_float vpwr_low_float z_low_float sky130_fd_sc_hd__ebufn_8

* A low, Z through 1e15 ohm to VGND
VVPWR_low_tie_vgnd vpwr_low_tie_vgnd 0 {vdd}
VVPB_low_tie_vgnd vpb_low_tie_vgnd 0 {vdd}
VVGND_low_tie_vgnd vgnd_low_tie_vgnd 0 0
VVNB_low_tie_vgnd vnb_low_tie_vgnd 0 0
X_low_tie_vgnd vgnd_low_tie_vgnd vpwr_low_tie_vgnd vgnd_low_tie_vgnd vnb_low_tie_vgnd vpb_low_tie_vgnd vpwr_low_tie_vgnd z_low_tie_vgnd sky130_fd_sc_hd__ebufn_8
RTIE_low_tie_vgnd z_low_tie_vgnd vgnd_low_tie_vgnd 1e15

* A low, Z through 1e15 ohm to VPWR
VVPWR_low_tie_vpwr vpwr_low_tie_vpwr 0 {vdd}
VVPB_low_tie_vpwr vpb_low_tie_vpwr 0 {vdd}
VVGND_low_tie_vpwr vgnd_low_tie_vpwr 0 0
VVNB_low_tie_vpwr vnb_low_tie_vpwr 0 0
X_low_tie_vpwr vgnd_low_tie_vpwr vpwr_low_tie_vpwr vgnd_low_tie_vpwr vnb_low_tie_vpwr vpb_low_tie_vpwr vpwr_low_tie_vpwr z_low_tie_vpwr sky130_fd_sc_hd__ebufn_8
RTIE_low_tie_vpwr z_low_tie_vpwr vpwr_low_tie_vpwr 1e15

* A low, Z held at 0 V
VVPWR_low_hold_vgnd vpwr_low_hold_vgnd 0 {vdd}
VVPB_low_hold_vgnd vpb_low_hold_vgnd 0 {vdd}
VVGND_low_hold_vgnd vgnd_low_hold_vgnd 0 0
VVNB_low_hold_vgnd vnb_low_hold_vgnd 0 0
X_low_hold_vgnd vgnd_low_hold_vgnd vpwr_low_hold_vgnd vgnd_low_hold_vgnd vnb_low_hold_vgnd vpb_low_hold_vgnd vpwr_low_hold_vgnd z_low_hold_vgnd sky130_fd_sc_hd__ebufn_8
VZ_low_hold_vgnd z_low_hold_vgnd 0 0

* A low, Z held at the supply
VVPWR_low_hold_vpwr vpwr_low_hold_vpwr 0 {vdd}
VVPB_low_hold_vpwr vpb_low_hold_vpwr 0 {vdd}
VVGND_low_hold_vpwr vgnd_low_hold_vpwr 0 0
VVNB_low_hold_vpwr vnb_low_hold_vpwr 0 0
X_low_hold_vpwr vgnd_low_hold_vpwr vpwr_low_hold_vpwr vgnd_low_hold_vpwr vnb_low_hold_vpwr vpb_low_hold_vpwr vpwr_low_hold_vpwr z_low_hold_vpwr sky130_fd_sc_hd__ebufn_8
VZ_low_hold_vpwr z_low_hold_vpwr 0 {vdd}

* A low, Z forced to the floating level
VVPWR_low_force vpwr_low_force 0 {vdd}
VVPB_low_force vpb_low_force 0 {vdd}
VVGND_low_force vgnd_low_force 0 0
VVNB_low_force vnb_low_force 0 0
X_low_force vgnd_low_force vpwr_low_force vgnd_low_force vnb_low_force vpb_low_force vpwr_low_force z_low_force sky130_fd_sc_hd__ebufn_8
VZ_low_force z_low_force 0 0

.control
set num_threads=1
* Keep -40 in parentheses, or compose reads 125 -40 as one difference.
compose temperatures values 125 (-40)
compose supplies values 1.60 1.95
let corner = 0
while corner < 2

  * Corner
  let temperature = temperatures[corner]
  let supply = supplies[corner]
  alterparam vdd = $&supply
  reset
  option temp = $&temperature

  * Floating, tied and held benches
  * Row: temperature supply bench v(Z) i(VVPWR) i(VVPB) i(VVGND) i(VVNB) i(VZ) current_sum power
  op
  foreach bench high_float high_tie_vgnd high_tie_vpwr low_float low_tie_vgnd low_tie_vpwr
    let z_current = 0
    let sum = i(vvpwr_$bench) + i(vvpb_$bench) + i(vvgnd_$bench) + i(vvnb_$bench)
    let power = -(v(vpwr_$bench)*i(vvpwr_$bench) + v(vpb_$bench)*i(vvpb_$bench) + v(vgnd_$bench)*i(vvgnd_$bench) + v(vnb_$bench)*i(vvnb_$bench))
    let z_level = v(z_$bench)
    let vpwr_current = i(vvpwr_$bench)
    let vpb_current = i(vvpb_$bench)
    let vgnd_current = i(vvgnd_$bench)
    let vnb_current = i(vvnb_$bench)
    echo "@@row $&temperature $&supply $bench $&z_level $&vpwr_current $&vpb_current $&vgnd_current $&vnb_current $&z_current $&sum $&power"
  end
  foreach bench high_hold_vgnd high_hold_vpwr low_hold_vgnd low_hold_vpwr
    let z_current = i(vz_$bench)
    let sum = i(vvpwr_$bench) + i(vvpb_$bench) + i(vvgnd_$bench) + i(vvnb_$bench) + z_current
    let power = -(v(vpwr_$bench)*i(vvpwr_$bench) + v(vpb_$bench)*i(vvpb_$bench) + v(vgnd_$bench)*i(vvgnd_$bench) + v(vnb_$bench)*i(vvnb_$bench) + v(z_$bench)*z_current)
    let z_level = v(z_$bench)
    let vpwr_current = i(vvpwr_$bench)
    let vpb_current = i(vvpb_$bench)
    let vgnd_current = i(vvgnd_$bench)
    let vnb_current = i(vvnb_$bench)
    echo "@@row $&temperature $&supply $bench $&z_level $&vpwr_current $&vpb_current $&vgnd_current $&vnb_current $&z_current $&sum $&power"
  end

  * Forced benches
  * Alter the forcing sources before destroy all, while the floating levels are still in the op plot.
  alter vz_high_force dc = v(z_high_float)
  alter vz_low_force dc = v(z_low_float)
  destroy all
  op
  foreach bench high_force low_force
    let z_current = i(vz_$bench)
    let sum = i(vvpwr_$bench) + i(vvpb_$bench) + i(vvgnd_$bench) + i(vvnb_$bench) + z_current
    let power = -(v(vpwr_$bench)*i(vvpwr_$bench) + v(vpb_$bench)*i(vvpb_$bench) + v(vgnd_$bench)*i(vvgnd_$bench) + v(vnb_$bench)*i(vvnb_$bench) + v(z_$bench)*z_current)
    let z_level = v(z_$bench)
    let vpwr_current = i(vvpwr_$bench)
    let vpb_current = i(vvpb_$bench)
    let vgnd_current = i(vvgnd_$bench)
    let vnb_current = i(vvnb_$bench)
    echo "@@row $&temperature $&supply $bench $&z_level $&vpwr_current $&vpb_current $&vgnd_current $&vnb_current $&z_current $&sum $&power"
  end
  destroy all

  let corner = corner + 1
end
.endc

.end
