* Idle-Nadir leakage session: {{cell}}, {{netlist}} netlist, {{process}}, gmin {{gmin}}
.lib "{{models}}" {{process}}
.include "{{netlist_file}}"
.option gmin={{gmin}} itl1=500

* supplies, set per point
VVPWR vpwr 0 0
VVPB vpb 0 0
VVGND vgnd 0 0
VVNB vnb 0 0

* inputs, set per state
{{input_sources}}
{{hold_source}}

{{instance}}

.control
set num_threads=1
setplot const

* Each list ends with one spare entry: compose of a single value gives a scalar, which cannot be indexed.
compose run_temp values {{run_temp}}
compose run_vdd values {{run_vdd}}
compose run_first values {{run_first}}
compose run_last values {{run_last}}
{{hold_list}}let runs = {{run_count}}
let point_limit = {{point_count}}

let point = 0
let run = 0
while run < runs
  let t = run_temp[run]
  let vdd = run_vdd[run]
  set temp = $&t
  alter VVPWR dc = $&vdd
  alter VVPB dc = $&vdd
{{hold_alter}}  let s = run_first[run]
  while s <= run_last[run]
    if point >= point_limit
      echo "@@limit $&point"
      quit 1
    end
{{input_alters}}
    echo "@@start $&point"
    option gmin={{gmin}}
    op
{{level_lets}}
    echo "@@row $&point $&s $&t $&vdd {{row_vectors}}"
    option gmin={{gmin_check}}
    op
    echo "@@check $&point {{supply_vectors}}"
    echo "@@end $&point"
    destroy all
    setplot const
    let point = point + 1
    let s = s + 1
  end
  let run = run + 1
end
echo "@@done $&point"

* Leave here, or ngspice exits 1 when every op of the session failed, as if no analysis ran.
quit 0
.endc
.end
