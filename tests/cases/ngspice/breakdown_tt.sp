* Idle-Nadir leakage session: sky130_fd_sc_hd__a2111oi_1, plain netlist, tt, gmin 1e-18
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.option gmin=1e-18 itl1=500

* supplies, set per point
VVPWR vpwr 0 0
VVPB vpb 0 0
VVGND vgnd 0 0
VVNB vnb 0 0

* inputs, set per state
VA1 a1 0 0
VA2 a2 0 0
VB1 b1 0 0
VC1 c1 0 0
VD1 d1 0 0



Xdut a1 a2 b1 c1 d1 vgnd vnb vpb vpwr y sky130_fd_sc_hd__a2111oi_1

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
compose attempt_gmin values (1e-18) (1e-17) (1e-16) (1e-15) (1e-15)
compose run_temp values (25) (25) (25)
compose run_vdd values (1.8) (1.8) (1.8)
compose run_first values (31) (0) (0)
compose run_last values (31) (0) (0)
compose run_parts values (1) (1) (1)
let attempts = 4
let runs = 2
let point_limit = 2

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
    let input_level = floor(state / 1) % 2 * supply
    alter VA1 dc = $&input_level
    let input_level = floor(state / 2) % 2 * supply
    alter VA2 dc = $&input_level
    let input_level = floor(state / 4) % 2 * supply
    alter VB1 dc = $&input_level
    let input_level = floor(state / 8) % 2 * supply
    alter VC1 dc = $&input_level
    let input_level = floor(state / 16) % 2 * supply
    alter VD1 dc = $&input_level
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
        let input_level = floor(state / 1) % 2 * supply
        alter VA1 dc = $&input_level
        let input_level = floor(state / 2) % 2 * supply
        alter VA2 dc = $&input_level
        let input_level = floor(state / 4) % 2 * supply
        alter VB1 dc = $&input_level
        let input_level = floor(state / 8) % 2 * supply
        alter VC1 dc = $&input_level
        let input_level = floor(state / 16) % 2 * supply
        alter VD1 dc = $&input_level
      end

      let step_gmin = attempt_gmin[attempt]
      option gmin = $&step_gmin
      op
      let solved = 0
      let solved = length(i(VVPWR))
      if solved > 0
        let level_mv0 = floor(v(y) * 1000)
        let level_rest0 = v(y) * 1000 - level_mv0
        echo "@@row $&point $&state $&temperature $&supply $&i(VVPWR) $&i(VVPB) $&i(VVGND) $&i(VVNB) $&i(VA1) $&i(VA2) $&i(VB1) $&i(VC1) $&i(VD1) $&level_mv0 $&level_rest0"

        let parts_run = run_parts[run]
        if parts_run > 0
          let parts = vector(133)
          let parts[0] = i(VVPWR)
          let parts[1] = i(VVPB)
          let parts[2] = i(VVGND)
          let parts[3] = i(VVNB)
          let parts[4] = i(VA1)
          let parts[5] = i(VA2)
          let parts[6] = i(VB1)
          let parts[7] = i(VC1)
          let parts[8] = i(VD1)
          let parts[9] = v(y)
          let parts[10] = v(c1)
          let parts[11] = v(vgnd)
          let parts[12] = v(vnb)
          let parts[13] = v(b1)
          let parts[14] = v(xdut.a_316_297#)
          let parts[15] = v(xdut.a_420_297#)
          let parts[16] = v(vpb)
          let parts[17] = v(a1)
          let parts[18] = v(xdut.a_568_47#)
          let parts[19] = v(d1)
          let parts[20] = v(xdut.a_217_297#)
          let parts[21] = v(vpwr)
          let parts[22] = v(a2)
          let parts[23] = @m.xdut.x0.msky130_fd_pr__nfet_01v8[id]
          let parts[24] = @m.xdut.x0.msky130_fd_pr__nfet_01v8[igidl]
          let parts[25] = @m.xdut.x0.msky130_fd_pr__nfet_01v8[igisl]
          let parts[26] = @m.xdut.x0.msky130_fd_pr__nfet_01v8[ibd]
          let parts[27] = @m.xdut.x0.msky130_fd_pr__nfet_01v8[ibs]
          let parts[28] = @m.xdut.x0.msky130_fd_pr__nfet_01v8[isub]
          let parts[29] = @m.xdut.x0.msky130_fd_pr__nfet_01v8[igs]
          let parts[30] = @m.xdut.x0.msky130_fd_pr__nfet_01v8[igd]
          let parts[31] = @m.xdut.x0.msky130_fd_pr__nfet_01v8[igb]
          let parts[32] = @m.xdut.x0.msky130_fd_pr__nfet_01v8[igcs]
          let parts[33] = @m.xdut.x0.msky130_fd_pr__nfet_01v8[igcd]
          let parts[34] = @m.xdut.x1.msky130_fd_pr__nfet_01v8[id]
          let parts[35] = @m.xdut.x1.msky130_fd_pr__nfet_01v8[igidl]
          let parts[36] = @m.xdut.x1.msky130_fd_pr__nfet_01v8[igisl]
          let parts[37] = @m.xdut.x1.msky130_fd_pr__nfet_01v8[ibd]
          let parts[38] = @m.xdut.x1.msky130_fd_pr__nfet_01v8[ibs]
          let parts[39] = @m.xdut.x1.msky130_fd_pr__nfet_01v8[isub]
          let parts[40] = @m.xdut.x1.msky130_fd_pr__nfet_01v8[igs]
          let parts[41] = @m.xdut.x1.msky130_fd_pr__nfet_01v8[igd]
          let parts[42] = @m.xdut.x1.msky130_fd_pr__nfet_01v8[igb]
          let parts[43] = @m.xdut.x1.msky130_fd_pr__nfet_01v8[igcs]
          let parts[44] = @m.xdut.x1.msky130_fd_pr__nfet_01v8[igcd]
          let parts[45] = @m.xdut.x2.msky130_fd_pr__pfet_01v8_hvt[id]
          let parts[46] = @m.xdut.x2.msky130_fd_pr__pfet_01v8_hvt[igidl]
          let parts[47] = @m.xdut.x2.msky130_fd_pr__pfet_01v8_hvt[igisl]
          let parts[48] = @m.xdut.x2.msky130_fd_pr__pfet_01v8_hvt[ibd]
          let parts[49] = @m.xdut.x2.msky130_fd_pr__pfet_01v8_hvt[ibs]
          let parts[50] = @m.xdut.x2.msky130_fd_pr__pfet_01v8_hvt[isub]
          let parts[51] = @m.xdut.x2.msky130_fd_pr__pfet_01v8_hvt[igs]
          let parts[52] = @m.xdut.x2.msky130_fd_pr__pfet_01v8_hvt[igd]
          let parts[53] = @m.xdut.x2.msky130_fd_pr__pfet_01v8_hvt[igb]
          let parts[54] = @m.xdut.x2.msky130_fd_pr__pfet_01v8_hvt[igcs]
          let parts[55] = @m.xdut.x2.msky130_fd_pr__pfet_01v8_hvt[igcd]
          let parts[56] = @m.xdut.x3.msky130_fd_pr__nfet_01v8[id]
          let parts[57] = @m.xdut.x3.msky130_fd_pr__nfet_01v8[igidl]
          let parts[58] = @m.xdut.x3.msky130_fd_pr__nfet_01v8[igisl]
          let parts[59] = @m.xdut.x3.msky130_fd_pr__nfet_01v8[ibd]
          let parts[60] = @m.xdut.x3.msky130_fd_pr__nfet_01v8[ibs]
          let parts[61] = @m.xdut.x3.msky130_fd_pr__nfet_01v8[isub]
          let parts[62] = @m.xdut.x3.msky130_fd_pr__nfet_01v8[igs]
          let parts[63] = @m.xdut.x3.msky130_fd_pr__nfet_01v8[igd]
          let parts[64] = @m.xdut.x3.msky130_fd_pr__nfet_01v8[igb]
          let parts[65] = @m.xdut.x3.msky130_fd_pr__nfet_01v8[igcs]
          let parts[66] = @m.xdut.x3.msky130_fd_pr__nfet_01v8[igcd]
          let parts[67] = @m.xdut.x4.msky130_fd_pr__pfet_01v8_hvt[id]
          let parts[68] = @m.xdut.x4.msky130_fd_pr__pfet_01v8_hvt[igidl]
          let parts[69] = @m.xdut.x4.msky130_fd_pr__pfet_01v8_hvt[igisl]
          let parts[70] = @m.xdut.x4.msky130_fd_pr__pfet_01v8_hvt[ibd]
          let parts[71] = @m.xdut.x4.msky130_fd_pr__pfet_01v8_hvt[ibs]
          let parts[72] = @m.xdut.x4.msky130_fd_pr__pfet_01v8_hvt[isub]
          let parts[73] = @m.xdut.x4.msky130_fd_pr__pfet_01v8_hvt[igs]
          let parts[74] = @m.xdut.x4.msky130_fd_pr__pfet_01v8_hvt[igd]
          let parts[75] = @m.xdut.x4.msky130_fd_pr__pfet_01v8_hvt[igb]
          let parts[76] = @m.xdut.x4.msky130_fd_pr__pfet_01v8_hvt[igcs]
          let parts[77] = @m.xdut.x4.msky130_fd_pr__pfet_01v8_hvt[igcd]
          let parts[78] = @m.xdut.x5.msky130_fd_pr__pfet_01v8_hvt[id]
          let parts[79] = @m.xdut.x5.msky130_fd_pr__pfet_01v8_hvt[igidl]
          let parts[80] = @m.xdut.x5.msky130_fd_pr__pfet_01v8_hvt[igisl]
          let parts[81] = @m.xdut.x5.msky130_fd_pr__pfet_01v8_hvt[ibd]
          let parts[82] = @m.xdut.x5.msky130_fd_pr__pfet_01v8_hvt[ibs]
          let parts[83] = @m.xdut.x5.msky130_fd_pr__pfet_01v8_hvt[isub]
          let parts[84] = @m.xdut.x5.msky130_fd_pr__pfet_01v8_hvt[igs]
          let parts[85] = @m.xdut.x5.msky130_fd_pr__pfet_01v8_hvt[igd]
          let parts[86] = @m.xdut.x5.msky130_fd_pr__pfet_01v8_hvt[igb]
          let parts[87] = @m.xdut.x5.msky130_fd_pr__pfet_01v8_hvt[igcs]
          let parts[88] = @m.xdut.x5.msky130_fd_pr__pfet_01v8_hvt[igcd]
          let parts[89] = @m.xdut.x6.msky130_fd_pr__nfet_01v8[id]
          let parts[90] = @m.xdut.x6.msky130_fd_pr__nfet_01v8[igidl]
          let parts[91] = @m.xdut.x6.msky130_fd_pr__nfet_01v8[igisl]
          let parts[92] = @m.xdut.x6.msky130_fd_pr__nfet_01v8[ibd]
          let parts[93] = @m.xdut.x6.msky130_fd_pr__nfet_01v8[ibs]
          let parts[94] = @m.xdut.x6.msky130_fd_pr__nfet_01v8[isub]
          let parts[95] = @m.xdut.x6.msky130_fd_pr__nfet_01v8[igs]
          let parts[96] = @m.xdut.x6.msky130_fd_pr__nfet_01v8[igd]
          let parts[97] = @m.xdut.x6.msky130_fd_pr__nfet_01v8[igb]
          let parts[98] = @m.xdut.x6.msky130_fd_pr__nfet_01v8[igcs]
          let parts[99] = @m.xdut.x6.msky130_fd_pr__nfet_01v8[igcd]
          let parts[100] = @m.xdut.x7.msky130_fd_pr__nfet_01v8[id]
          let parts[101] = @m.xdut.x7.msky130_fd_pr__nfet_01v8[igidl]
          let parts[102] = @m.xdut.x7.msky130_fd_pr__nfet_01v8[igisl]
          let parts[103] = @m.xdut.x7.msky130_fd_pr__nfet_01v8[ibd]
          let parts[104] = @m.xdut.x7.msky130_fd_pr__nfet_01v8[ibs]
          let parts[105] = @m.xdut.x7.msky130_fd_pr__nfet_01v8[isub]
          let parts[106] = @m.xdut.x7.msky130_fd_pr__nfet_01v8[igs]
          let parts[107] = @m.xdut.x7.msky130_fd_pr__nfet_01v8[igd]
          let parts[108] = @m.xdut.x7.msky130_fd_pr__nfet_01v8[igb]
          let parts[109] = @m.xdut.x7.msky130_fd_pr__nfet_01v8[igcs]
          let parts[110] = @m.xdut.x7.msky130_fd_pr__nfet_01v8[igcd]
          let parts[111] = @m.xdut.x8.msky130_fd_pr__pfet_01v8_hvt[id]
          let parts[112] = @m.xdut.x8.msky130_fd_pr__pfet_01v8_hvt[igidl]
          let parts[113] = @m.xdut.x8.msky130_fd_pr__pfet_01v8_hvt[igisl]
          let parts[114] = @m.xdut.x8.msky130_fd_pr__pfet_01v8_hvt[ibd]
          let parts[115] = @m.xdut.x8.msky130_fd_pr__pfet_01v8_hvt[ibs]
          let parts[116] = @m.xdut.x8.msky130_fd_pr__pfet_01v8_hvt[isub]
          let parts[117] = @m.xdut.x8.msky130_fd_pr__pfet_01v8_hvt[igs]
          let parts[118] = @m.xdut.x8.msky130_fd_pr__pfet_01v8_hvt[igd]
          let parts[119] = @m.xdut.x8.msky130_fd_pr__pfet_01v8_hvt[igb]
          let parts[120] = @m.xdut.x8.msky130_fd_pr__pfet_01v8_hvt[igcs]
          let parts[121] = @m.xdut.x8.msky130_fd_pr__pfet_01v8_hvt[igcd]
          let parts[122] = @m.xdut.x9.msky130_fd_pr__pfet_01v8_hvt[id]
          let parts[123] = @m.xdut.x9.msky130_fd_pr__pfet_01v8_hvt[igidl]
          let parts[124] = @m.xdut.x9.msky130_fd_pr__pfet_01v8_hvt[igisl]
          let parts[125] = @m.xdut.x9.msky130_fd_pr__pfet_01v8_hvt[ibd]
          let parts[126] = @m.xdut.x9.msky130_fd_pr__pfet_01v8_hvt[ibs]
          let parts[127] = @m.xdut.x9.msky130_fd_pr__pfet_01v8_hvt[isub]
          let parts[128] = @m.xdut.x9.msky130_fd_pr__pfet_01v8_hvt[igs]
          let parts[129] = @m.xdut.x9.msky130_fd_pr__pfet_01v8_hvt[igd]
          let parts[130] = @m.xdut.x9.msky130_fd_pr__pfet_01v8_hvt[igb]
          let parts[131] = @m.xdut.x9.msky130_fd_pr__pfet_01v8_hvt[igcs]
          let parts[132] = @m.xdut.x9.msky130_fd_pr__pfet_01v8_hvt[igcd]
          echo "@@parts $&point"
          print line parts
        end
        let step_gmin = attempt_gmin[attempt] * 10
        option gmin = $&step_gmin
        op
        let solved = 0
        let solved = length(i(VVPWR))
        if solved > 0
          echo "@@check $&point $&i(VVPWR) $&i(VVPB) $&i(VVGND) $&i(VVNB)"
          * A breakdown point runs once more for its instance quantities at a tight reltol, since they are those
          * of the last Newton iterate. Extracted cells at -40 C find no operating point there, and then the
          * quantities printed after the point's own op stand.
          let parts_run = run_parts[run]
          if parts_run > 0
            let step_gmin = attempt_gmin[attempt]
            option gmin = $&step_gmin
            option reltol = 1e-06
            echo "@@solve $&point"
            op
            let solved = 0
            let solved = length(i(VVPWR))
            if solved > 0
              let parts = vector(133)
              let parts[0] = i(VVPWR)
              let parts[1] = i(VVPB)
              let parts[2] = i(VVGND)
              let parts[3] = i(VVNB)
              let parts[4] = i(VA1)
              let parts[5] = i(VA2)
              let parts[6] = i(VB1)
              let parts[7] = i(VC1)
              let parts[8] = i(VD1)
              let parts[9] = v(y)
              let parts[10] = v(c1)
              let parts[11] = v(vgnd)
              let parts[12] = v(vnb)
              let parts[13] = v(b1)
              let parts[14] = v(xdut.a_316_297#)
              let parts[15] = v(xdut.a_420_297#)
              let parts[16] = v(vpb)
              let parts[17] = v(a1)
              let parts[18] = v(xdut.a_568_47#)
              let parts[19] = v(d1)
              let parts[20] = v(xdut.a_217_297#)
              let parts[21] = v(vpwr)
              let parts[22] = v(a2)
              let parts[23] = @m.xdut.x0.msky130_fd_pr__nfet_01v8[id]
              let parts[24] = @m.xdut.x0.msky130_fd_pr__nfet_01v8[igidl]
              let parts[25] = @m.xdut.x0.msky130_fd_pr__nfet_01v8[igisl]
              let parts[26] = @m.xdut.x0.msky130_fd_pr__nfet_01v8[ibd]
              let parts[27] = @m.xdut.x0.msky130_fd_pr__nfet_01v8[ibs]
              let parts[28] = @m.xdut.x0.msky130_fd_pr__nfet_01v8[isub]
              let parts[29] = @m.xdut.x0.msky130_fd_pr__nfet_01v8[igs]
              let parts[30] = @m.xdut.x0.msky130_fd_pr__nfet_01v8[igd]
              let parts[31] = @m.xdut.x0.msky130_fd_pr__nfet_01v8[igb]
              let parts[32] = @m.xdut.x0.msky130_fd_pr__nfet_01v8[igcs]
              let parts[33] = @m.xdut.x0.msky130_fd_pr__nfet_01v8[igcd]
              let parts[34] = @m.xdut.x1.msky130_fd_pr__nfet_01v8[id]
              let parts[35] = @m.xdut.x1.msky130_fd_pr__nfet_01v8[igidl]
              let parts[36] = @m.xdut.x1.msky130_fd_pr__nfet_01v8[igisl]
              let parts[37] = @m.xdut.x1.msky130_fd_pr__nfet_01v8[ibd]
              let parts[38] = @m.xdut.x1.msky130_fd_pr__nfet_01v8[ibs]
              let parts[39] = @m.xdut.x1.msky130_fd_pr__nfet_01v8[isub]
              let parts[40] = @m.xdut.x1.msky130_fd_pr__nfet_01v8[igs]
              let parts[41] = @m.xdut.x1.msky130_fd_pr__nfet_01v8[igd]
              let parts[42] = @m.xdut.x1.msky130_fd_pr__nfet_01v8[igb]
              let parts[43] = @m.xdut.x1.msky130_fd_pr__nfet_01v8[igcs]
              let parts[44] = @m.xdut.x1.msky130_fd_pr__nfet_01v8[igcd]
              let parts[45] = @m.xdut.x2.msky130_fd_pr__pfet_01v8_hvt[id]
              let parts[46] = @m.xdut.x2.msky130_fd_pr__pfet_01v8_hvt[igidl]
              let parts[47] = @m.xdut.x2.msky130_fd_pr__pfet_01v8_hvt[igisl]
              let parts[48] = @m.xdut.x2.msky130_fd_pr__pfet_01v8_hvt[ibd]
              let parts[49] = @m.xdut.x2.msky130_fd_pr__pfet_01v8_hvt[ibs]
              let parts[50] = @m.xdut.x2.msky130_fd_pr__pfet_01v8_hvt[isub]
              let parts[51] = @m.xdut.x2.msky130_fd_pr__pfet_01v8_hvt[igs]
              let parts[52] = @m.xdut.x2.msky130_fd_pr__pfet_01v8_hvt[igd]
              let parts[53] = @m.xdut.x2.msky130_fd_pr__pfet_01v8_hvt[igb]
              let parts[54] = @m.xdut.x2.msky130_fd_pr__pfet_01v8_hvt[igcs]
              let parts[55] = @m.xdut.x2.msky130_fd_pr__pfet_01v8_hvt[igcd]
              let parts[56] = @m.xdut.x3.msky130_fd_pr__nfet_01v8[id]
              let parts[57] = @m.xdut.x3.msky130_fd_pr__nfet_01v8[igidl]
              let parts[58] = @m.xdut.x3.msky130_fd_pr__nfet_01v8[igisl]
              let parts[59] = @m.xdut.x3.msky130_fd_pr__nfet_01v8[ibd]
              let parts[60] = @m.xdut.x3.msky130_fd_pr__nfet_01v8[ibs]
              let parts[61] = @m.xdut.x3.msky130_fd_pr__nfet_01v8[isub]
              let parts[62] = @m.xdut.x3.msky130_fd_pr__nfet_01v8[igs]
              let parts[63] = @m.xdut.x3.msky130_fd_pr__nfet_01v8[igd]
              let parts[64] = @m.xdut.x3.msky130_fd_pr__nfet_01v8[igb]
              let parts[65] = @m.xdut.x3.msky130_fd_pr__nfet_01v8[igcs]
              let parts[66] = @m.xdut.x3.msky130_fd_pr__nfet_01v8[igcd]
              let parts[67] = @m.xdut.x4.msky130_fd_pr__pfet_01v8_hvt[id]
              let parts[68] = @m.xdut.x4.msky130_fd_pr__pfet_01v8_hvt[igidl]
              let parts[69] = @m.xdut.x4.msky130_fd_pr__pfet_01v8_hvt[igisl]
              let parts[70] = @m.xdut.x4.msky130_fd_pr__pfet_01v8_hvt[ibd]
              let parts[71] = @m.xdut.x4.msky130_fd_pr__pfet_01v8_hvt[ibs]
              let parts[72] = @m.xdut.x4.msky130_fd_pr__pfet_01v8_hvt[isub]
              let parts[73] = @m.xdut.x4.msky130_fd_pr__pfet_01v8_hvt[igs]
              let parts[74] = @m.xdut.x4.msky130_fd_pr__pfet_01v8_hvt[igd]
              let parts[75] = @m.xdut.x4.msky130_fd_pr__pfet_01v8_hvt[igb]
              let parts[76] = @m.xdut.x4.msky130_fd_pr__pfet_01v8_hvt[igcs]
              let parts[77] = @m.xdut.x4.msky130_fd_pr__pfet_01v8_hvt[igcd]
              let parts[78] = @m.xdut.x5.msky130_fd_pr__pfet_01v8_hvt[id]
              let parts[79] = @m.xdut.x5.msky130_fd_pr__pfet_01v8_hvt[igidl]
              let parts[80] = @m.xdut.x5.msky130_fd_pr__pfet_01v8_hvt[igisl]
              let parts[81] = @m.xdut.x5.msky130_fd_pr__pfet_01v8_hvt[ibd]
              let parts[82] = @m.xdut.x5.msky130_fd_pr__pfet_01v8_hvt[ibs]
              let parts[83] = @m.xdut.x5.msky130_fd_pr__pfet_01v8_hvt[isub]
              let parts[84] = @m.xdut.x5.msky130_fd_pr__pfet_01v8_hvt[igs]
              let parts[85] = @m.xdut.x5.msky130_fd_pr__pfet_01v8_hvt[igd]
              let parts[86] = @m.xdut.x5.msky130_fd_pr__pfet_01v8_hvt[igb]
              let parts[87] = @m.xdut.x5.msky130_fd_pr__pfet_01v8_hvt[igcs]
              let parts[88] = @m.xdut.x5.msky130_fd_pr__pfet_01v8_hvt[igcd]
              let parts[89] = @m.xdut.x6.msky130_fd_pr__nfet_01v8[id]
              let parts[90] = @m.xdut.x6.msky130_fd_pr__nfet_01v8[igidl]
              let parts[91] = @m.xdut.x6.msky130_fd_pr__nfet_01v8[igisl]
              let parts[92] = @m.xdut.x6.msky130_fd_pr__nfet_01v8[ibd]
              let parts[93] = @m.xdut.x6.msky130_fd_pr__nfet_01v8[ibs]
              let parts[94] = @m.xdut.x6.msky130_fd_pr__nfet_01v8[isub]
              let parts[95] = @m.xdut.x6.msky130_fd_pr__nfet_01v8[igs]
              let parts[96] = @m.xdut.x6.msky130_fd_pr__nfet_01v8[igd]
              let parts[97] = @m.xdut.x6.msky130_fd_pr__nfet_01v8[igb]
              let parts[98] = @m.xdut.x6.msky130_fd_pr__nfet_01v8[igcs]
              let parts[99] = @m.xdut.x6.msky130_fd_pr__nfet_01v8[igcd]
              let parts[100] = @m.xdut.x7.msky130_fd_pr__nfet_01v8[id]
              let parts[101] = @m.xdut.x7.msky130_fd_pr__nfet_01v8[igidl]
              let parts[102] = @m.xdut.x7.msky130_fd_pr__nfet_01v8[igisl]
              let parts[103] = @m.xdut.x7.msky130_fd_pr__nfet_01v8[ibd]
              let parts[104] = @m.xdut.x7.msky130_fd_pr__nfet_01v8[ibs]
              let parts[105] = @m.xdut.x7.msky130_fd_pr__nfet_01v8[isub]
              let parts[106] = @m.xdut.x7.msky130_fd_pr__nfet_01v8[igs]
              let parts[107] = @m.xdut.x7.msky130_fd_pr__nfet_01v8[igd]
              let parts[108] = @m.xdut.x7.msky130_fd_pr__nfet_01v8[igb]
              let parts[109] = @m.xdut.x7.msky130_fd_pr__nfet_01v8[igcs]
              let parts[110] = @m.xdut.x7.msky130_fd_pr__nfet_01v8[igcd]
              let parts[111] = @m.xdut.x8.msky130_fd_pr__pfet_01v8_hvt[id]
              let parts[112] = @m.xdut.x8.msky130_fd_pr__pfet_01v8_hvt[igidl]
              let parts[113] = @m.xdut.x8.msky130_fd_pr__pfet_01v8_hvt[igisl]
              let parts[114] = @m.xdut.x8.msky130_fd_pr__pfet_01v8_hvt[ibd]
              let parts[115] = @m.xdut.x8.msky130_fd_pr__pfet_01v8_hvt[ibs]
              let parts[116] = @m.xdut.x8.msky130_fd_pr__pfet_01v8_hvt[isub]
              let parts[117] = @m.xdut.x8.msky130_fd_pr__pfet_01v8_hvt[igs]
              let parts[118] = @m.xdut.x8.msky130_fd_pr__pfet_01v8_hvt[igd]
              let parts[119] = @m.xdut.x8.msky130_fd_pr__pfet_01v8_hvt[igb]
              let parts[120] = @m.xdut.x8.msky130_fd_pr__pfet_01v8_hvt[igcs]
              let parts[121] = @m.xdut.x8.msky130_fd_pr__pfet_01v8_hvt[igcd]
              let parts[122] = @m.xdut.x9.msky130_fd_pr__pfet_01v8_hvt[id]
              let parts[123] = @m.xdut.x9.msky130_fd_pr__pfet_01v8_hvt[igidl]
              let parts[124] = @m.xdut.x9.msky130_fd_pr__pfet_01v8_hvt[igisl]
              let parts[125] = @m.xdut.x9.msky130_fd_pr__pfet_01v8_hvt[ibd]
              let parts[126] = @m.xdut.x9.msky130_fd_pr__pfet_01v8_hvt[ibs]
              let parts[127] = @m.xdut.x9.msky130_fd_pr__pfet_01v8_hvt[isub]
              let parts[128] = @m.xdut.x9.msky130_fd_pr__pfet_01v8_hvt[igs]
              let parts[129] = @m.xdut.x9.msky130_fd_pr__pfet_01v8_hvt[igd]
              let parts[130] = @m.xdut.x9.msky130_fd_pr__pfet_01v8_hvt[igb]
              let parts[131] = @m.xdut.x9.msky130_fd_pr__pfet_01v8_hvt[igcs]
              let parts[132] = @m.xdut.x9.msky130_fd_pr__pfet_01v8_hvt[igcd]
              echo "@@tight $&point"
              print line parts
            else
              let dirty = 1
            end
            option reltol = 0.001
            echo "@@solved $&point"
          end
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
