Second review of the plan
=========================

This file records the cases from the second review of our plan that held
when we simulated them. All three held. They are about the disabled
three-state output of ``sky130_fd_sc_hd__ebufn_8``, which we have not built
yet. That work belongs to the later issue "The other four cells, pin
capacitance, the three-state output and playback", and nothing below
describes code that exists today.

How we measured
---------------

The cell is disabled with TE_B on VPWR, and A sits on VPWR or on VGND. Both
inputs connect straight to the bench's own rails, so their pin currents land
in the supply sources. Every bench has its own VPWR, VPB, VGND and VNB
sources, and we take leakage power as the power those sources deliver, which
is minus V times i(V) for each one. When an ideal source holds Z, we add the
power that source delivers as well.

For each corner and state of A we solve six benches side by side. Z floats,
goes through 1e15 ohm to VGND or to VPWR, is held by an ideal source at 0 V
or at the supply, or is forced to the level that the floating bench solved.
The forced benches run in a second op, after we copy the floating levels into
their sources.

All numbers come from ``tests/cases/three_state/ebufn_8_disabled.sp`` run in
ngspice-45 at tt, with ``gmin=1e-18``, ``itl1=500`` and the default
tolerances. The hot corner is 125 C at 1.60 V and the cold corner is -40 C at
1.95 V. No op reported a failure. The sum of all source currents of a bench
stayed within 1.7 fA of zero, so we treat power differences below about
0.003 pW as unresolved. The floating and forced benches are the same circuit
at the same Z level, and they agree to within 0.001 pW, which fits that
bound.

To repeat the run, start from the repository root.

.. code-block:: sh

   deck="$PWD/tests/cases/three_state/ebufn_8_disabled.sp"
   cd "$(mktemp -d)"
   cp "$PDK_ROOT/sky130A/libs.tech/combined/spinit" .spiceinit
   OMP_NUM_THREADS=1 stdbuf -oL -eL ngspice -b "$deck" 2>&1 | grep '@@row'

Case 1. A 1e15 ohm tie leaves Z floating
----------------------------------------

The reviewer noted that a 1e15 ohm tie carries at most 1.6 fA at 1.60 V, far
less than the off networks leak. Both tied runs should then sit at the
floating level, so they cannot stand in for a bus that holds Z.

=======  =====  ============  ==========  ==========  ==========  ==========  ==========
Corner   A      Z floating    Z tied      Z tied      P floating  P tied      P tied
                (V)           VGND (V)    VPWR (V)    (pW)        VGND (pW)   VPWR (pW)
=======  =====  ============  ==========  ==========  ==========  ==========  ==========
hot      high   1.57682       1.57682     1.57682     176.995     176.997     176.995
hot      low    0.282941      0.282937    0.282957    177.478     177.478     177.480
cold     high   1.93937       1.93904     1.93936     22.3316     22.3373     22.3303
cold     low    0.640794      0.640451    0.641478    7.9014      7.9023      7.9019
=======  =====  ============  ==========  ==========  ==========  ==========  ==========

The ties move Z by less than 0.7 mV and the power by less than 0.006 pW, which
is on the order of the tie's own current times the supply. For A high in the hot
corner our floating bench draws 110.62 pA from VPWR and VPB, and so does the
bench tied to VGND. The plan's 270 pA with Z at 0 V matches our bench with an
ideal source at 0 V, which draws 269.95 pA. The plan's check that the floating
value lies between the two tied values compares three numbers that differ
only at our resolution. It would even fail in the cold corner with A low,
where the floating value comes out below both tied values.

The case held.

Case 2. The library understates a disabled buffer on a driven bus
-----------------------------------------------------------------

On a shared bus another driver holds Z at a rail, so the disabled buffer
leaks as in the held benches, not as in the floating one. The power at the
supply includes what the holding source delivers.

=======  =====  ==========  ==========  ============  ================  ==============
Corner   A      P floating  P Z at      P Z at        of which the Z    worst held
                (pW)        0 V (pW)    supply (pW)   source (pW)       over floating
=======  =====  ==========  ==========  ============  ================  ==============
hot      high   176.995     431.921     177.114       38.068            2.44
hot      low    177.478     184.356     331.801       217.222           1.87
cold     high   22.3316     23.2890     22.3324       0.161             1.04
cold     low    7.9014      66.5504     7.9044        0.472             8.42
=======  =====  ==========  ==========  ============  ================  ==============

A value written from the floating bench understates the buffer by up to a
factor of 2.4 in the hot corner and 8.4 in the cold one, depending on A and
on the bus level. In the cold corner with A low nearly all of the extra
current comes out of VPB. The Z source matters when it holds Z at the supply.
In the hot corner with A low it delivers 217.2 pW of the 331.8 pW, and
without it the total would read 114.6 pW, below the floating value.

The case held.

Case 3. The floating value lies below both held values
------------------------------------------------------

Holding Z at a rail puts the whole supply across one of the two off networks,
while a floating Z shares it between them. The floating power should
therefore come out below both rail-held values, not between them. The last
three columns check the floating solution itself. We force Z to the floating
level, read the current in the forcing source, and compare the power.

=======  =====  ==========  ==================  ==========  ==============  ==========  ===========
Corner   A      P floating  lower held value    margin      forcing source  P forced    largest
                (pW)        (pW)                (pW)        current (fA)    (pW)        sum (fA)
=======  =====  ==========  ==================  ==========  ==============  ==========  ===========
hot      high   176.995     177.114 (supply)    0.119       0.027           176.994     0.88
hot      low    177.478     184.356 (0 V)       6.878       -0.017          177.478     1.09
cold     high   22.3316     22.3324 (supply)    0.0008      -0.062          22.3308     1.65
cold     low    7.9014      7.9044 (supply)     0.0030      0.024           7.9007      1.49
=======  =====  ==========  ==================  ==========  ==============  ==========  ===========

The floating value never comes out above either held value. In the hot
corner it lies clearly below both. In the cold corner the value with Z at the
supply equals the floating one within our resolution. With A high, Z floats
only 11 mV under VPWR. With A low, the pull-down leakage hardly depends on
its drain voltage, so moving Z from 0.64 V to 1.95 V changes little. The
forcing sources carry less than 0.07 fA against leakage in the pA range, and
the forced power matches the floating power within 0.001 pW, so the floating
solutions are sound.

The case held, with "below" read as "no higher than".
