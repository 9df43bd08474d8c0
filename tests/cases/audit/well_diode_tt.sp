* Idle-Nadir n-well diodes: tt, 2 cells, gmin 1e-18
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.option gmin=1e-18

* one diode per cell, anode on the substrate at 0 V and cathode on the n-well, which is set per corner
* sky130_fd_sc_hd__a2111oi_1
VWELL0 well0 0 0
VSUB0 substrate0 0 0
XWELL0 substrate0 well0 sky130_fd_pr__model__parasitic__diode_pd2nw area=6.5163 perim=11.33
* sky130_fd_sc_hd__o32ai_4
VWELL1 well1 0 0
VSUB1 substrate1 0 0
XWELL1 substrate1 well1 sky130_fd_pr__model__parasitic__diode_pd2nw area=16.8525 perim=24.21

.control
set num_threads=1
setplot const

* Each list ends with one spare entry: compose of a single value gives a scalar, which cannot be indexed.
compose corner_temp values (30) (125) (-40) (-40)
compose corner_vdd values (1.8) (1.95) (1.6) (1.6)
let corners = 3

* Name no vector after a node. After an op, the op's plot answers first, and its node vectors would stand in
* for the vectors of the same name below.
let corner = 0
while corner < corners
  let temperature = corner_temp[corner]
  let supply = corner_vdd[corner]
  set temp = $&temperature
  alter VWELL0 dc = supply
  alter VWELL1 dc = supply
  echo "@@corner $&corner $&temperature $&supply"
  op
  let solved = 0
  let solved = length(i(VWELL0))
  if solved > 0
    echo "@@well sky130_fd_sc_hd__a2111oi_1 $&corner $&temperature $&supply $&i(VWELL0) $&i(VSUB0)"
    echo "@@well sky130_fd_sc_hd__o32ai_4 $&corner $&temperature $&supply $&i(VWELL1) $&i(VSUB1)"
  else
    echo "@@unsolved $&corner"
  end
  destroy all
  setplot const
  let corner = corner + 1
end
echo "@@done $&corner"

* Leave here, or ngspice exits 1 when every op failed, as if no analysis ran.
quit 0
.endc
.end
