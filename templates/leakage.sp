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
* print gives nine digits and one line a vector, for the breakdown rows
set numdgt=9
set width=100000
* End an op at a failed dynamic gmin stepping, which fails its point anyway, so that it leaves no vectors and the
* script can retry it. dyngmin drops the true gmin stepping, and optran drops source stepping and the transient
* fallback.
set dyngmin
optran 1 1 0 0 10u 0
setplot const

* Each list ends with one spare entry: compose of a single value gives a scalar, which cannot be indexed.
compose attempt_gmin values {{attempt_gmin}}
compose run_temp values {{run_temp}}
compose run_vdd values {{run_vdd}}
compose run_first values {{run_first}}
compose run_last values {{run_last}}
compose run_parts values {{run_parts}}
{{hold_lists}}let attempts = {{attempts}}
let runs = {{run_count}}
let point_limit = {{point_count}}

* Name no vector after a node. After an op, the op's plot answers first, and its node vectors would stand in
* for the vectors of the same name below.
let point = 0
let run = 0
let dirty = 0
while run < runs
  let temperature = run_temp[run]
  let supply = run_vdd[run]
  set temp = $&temperature
  alter VVPWR dc = $&supply
  alter VVPB dc = $&supply
  let state = run_first[run]
  while state <= run_last[run]
    if point >= point_limit
      echo "@@limit $&point"
      quit 1
    end
{{point_alters}}
    echo "@@start $&point"
    let attempt = 0
    while attempt < attempts
      if attempt > 0
        echo "@@retry $&point $&attempt"
      end

      * A failed op leaves the solver in a state that shifts the next solutions in their fifth digit. Rebuild
      * the circuit after one, which drops every alter, the temperature and the optran settings, and set them again.
      if dirty > 0
        reset
        optran 1 1 0 0 10u 0
        setplot const
        let dirty = 0
        set temp = $&temperature
        alter VVPWR dc = $&supply
        alter VVPB dc = $&supply
{{retry_alters}}
      end

      let step_gmin = attempt_gmin[attempt]
      option gmin = $&step_gmin
      op
      let solved = 0
      let solved = length(i(VVPWR))
      if solved > 0
{{level_lets}}
        echo "@@row $&point $&state $&temperature $&supply {{row_vectors}}"
{{level_store}}
{{first_parts}}
        let step_gmin = attempt_gmin[attempt] * 10
        option gmin = $&step_gmin
        op
        let solved = 0
        let solved = length(i(VVPWR))
        if solved > 0
          echo "@@check $&point {{supply_vectors}}"
          * A breakdown point runs once more for its instance quantities at a tight reltol, since they are those
          * of the last Newton iterate. Extracted cells at -40 C find no operating point there, and then the
          * quantities printed after the point's own op stand.
{{breakdown}}
          break
        end
      end
      destroy all
      setplot const
      let dirty = 1
      let attempt = attempt + 1
    end
    echo "@@end $&point"
    destroy all
    setplot const
    let point = point + 1
    let state = state + 1
  end
  let run = run + 1
end
echo "@@done $&point"

* Leave here, or ngspice exits 1 when every op of the session failed, as if no analysis ran.
quit 0
.endc
.end
