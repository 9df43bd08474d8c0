* Idle-Nadir n-well diodes: {{process}}, {{cell_count}} cells, gmin {{gmin}}
.lib "{{models}}" {{process}}
.option gmin={{gmin}}

* one diode per cell, anode on the substrate at 0 V and cathode on the n-well, which is set per corner
{{diodes}}

.control
set num_threads=1
setplot const

* Each list ends with one spare entry: compose of a single value gives a scalar, which cannot be indexed.
compose corner_temp values {{corner_temp}}
compose corner_vdd values {{corner_vdd}}
let corners = {{corner_count}}

* Name no vector after a node. After an op, the op's plot answers first, and its node vectors would stand in
* for the vectors of the same name below.
let corner = 0
while corner < corners
  let temperature = corner_temp[corner]
  let supply = corner_vdd[corner]
  set temp = $&temperature
{{supply_alters}}
  echo "@@corner $&corner $&temperature $&supply"
  op
  let solved = 0
  let solved = length(i({{first_source}}))
  if solved > 0
{{rows}}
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
