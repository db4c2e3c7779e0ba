Comparator
==========

The comparator is one cell, placed three times on the divider taps (``below``, ``low`` and ``above``).
A continuous PMOS-input preamp amplifies the tap against VREF about five times, a StrongARM latch
samples the preamp's output on the rising edge of ``clk``, and a NAND RS latch holds the decision for
the whole clock period. The preamp lets the input sit at 0.3 V while the StrongARM's NMOS pair sees a
common mode near 0.5 V, and it keeps most of the latch's kickback away from the taps.

Ports
-----

========  =========  ==============================================================
Port      Direction  Description
========  =========  ==============================================================
VDD       supply     0.8 to 1.0 V
VSS       ground
inp       input      near 0.3 V, from a divider tap or VREF
inn       input      near 0.3 V, from a divider tap or VREF
clk       input      50 MHz, VDD swing, high evaluates and low precharges
vbp       input      PMOS gate bias from the bias block (4u/2u diode at 1 uA)
outp      output     high when inp was above inn at the last rising edge of ``clk``
outn      output     complement of ``outp``
========  =========  ==============================================================

Operation
---------

While ``clk`` is low the StrongARM's outputs and inner nodes are precharged to VDD, so both inputs of
the RS latch are high and it holds the previous decision. On the rising edge the foot device turns on,
the input pair discharges the inner nodes at a rate set by the preamp's output, and the cross-coupled
pair regenerates. The latch node that falls is buffered by two inverters and sets or resets the RS
latch. The outputs therefore change once, shortly after the rising edge, and stay valid through the
precharge. The decision for an input of 5 mV is complete 2.6 ns after the edge at ss_cold, within the
4 ns after which the controller's delayed clock reads it.

Design
------

The preamp's tail is two fingers of the bias diode (8u/2u), about 2 uA. The input pair (40u/0.6u,
24 um\ :sup:`2` each) runs at 15 nA/sq, so that at ss_cold its source sits 0.38 V above the input and
the tail keeps 0.12 V. The bulk is tied to the source to avoid the body effect.

The loads are NMOS diodes (0.5u/6u) with a cross-coupled pair of about a fifth of their W/L. Because the
cross-coupled devices would be narrower than the minimum width, their ratio is taken in length
(0.15u/10u). The diodes set the output common mode at 0.50 V at ss_cold, which leaves the StrongARM's
input pair 144 mV above its threshold. The common mode follows the NMOS threshold to 0.45 V at tt and
0.40 V at ff_hot.

The StrongARM's input pair is 4u/0.5u. At 1 um\ :sup:`2` per device the StrongARM gave 1.2 mV of a
1.5 mV offset sigma, so the area was doubled, which also doubled the common-mode kickback. The
regeneration devices are 1.5u/0.2u and the four precharge devices are 0.5u/0.13u.

The latch nodes drive equal inverters rather than the NAND gates themselves. A NAND input's load
depends on the state of the RS latch, and driving it directly moved the trip point by 0.5 mV toward the
held decision.

Results
-------

All figures below are from the schematic, with estimated wire loads of 1 to 5 fF on the inner nets,
the tap model (60 kOhm with 0.5 pF) on both inputs, and one ``sg13g2_inv_1`` and one
``sg13g2_nand2_1`` input on each output. The preamp's gain, bandwidth and noise are taken with ``clk``
low, the state in which the preamp's output is sampled.

=============================================  =======  =======  =======
Figure                                         ss_cold  tt       ff_hot
=============================================  =======  =======  =======
delay for 5 mV, worst sign (ns)                2.55     1.27     0.86
delay for 50 mV, worst sign (ns)               2.06     0.96     0.68
correct decisions at 5 mV and 50 mV            yes      yes      yes
supply current with the clock running (uA)     3.72     4.16     4.85
preamp current (uA)                            1.95     2.04     2.10
preamp gain                                    5.25     5.27     4.21
preamp bandwidth (MHz)                         15.3     13.2     13.6
preamp time constant (ns)                      10.4     12.0     11.7
preamp output common mode (V)                  0.496    0.447    0.396
input capacitance (fF)                         101      100      97
differential kickback at 5 mV (uV)             225      233      296
common-mode kickback (mV)                      2.8      3.3      3.8
input-referred noise, estimate (uV rms)        173      188      238
noise density at 1 MHz, estimate (nV/rtHz)     35.7     41.6     51.1
=============================================  =======  =======  =======

The delay runs from the rising edge at the ``clk`` pin to the later of ``outp`` and ``outn`` crossing
VDD/2, with the RS latch starting in the opposite state. The supply current is that of the
comparator's own VDD pin, averaged over two clock periods of a transient. The preamp current is the
same pin's current in a quiet part of the precharge phase, so it includes the latches' leakage.

The offset is found by bisection to 10 uV from both latch states, each trial starting from an operating
point. Over 40 fixed-seed mismatch samples (schematic) its sigma is 1.18 mV at tt and 1.20 mV at
ss_cold, with a mean within 0.2 mV of zero. The trip points from the two latch states agree within
0.08 mV.

The noise is the preamp's output noise from 1 kHz to 10 GHz divided by its gain, with the tap model's
resistors silent. It is an estimate, because ngspice's devices are silent in transient and the
StrongARM's own noise during regeneration is not simulated.

Supply and temperature crossings
--------------------------------

The main bench and the noise bench were run once at the crossings of the specification's ranges
(schematic). The slow corner at 0.8 V and -20 C is ss_cold itself.

=========================  ===========  ============  ===========  ==========  ==========
Case                       Delay 5 mV   Delay 50 mV   Current      Preamp      Noise
                           (ns)         (ns)          (uA)         gain        (uV rms)
=========================  ===========  ============  ===========  ==========  ==========
ff, 0.8 V, 85 C            1.12         0.92          4.21         4.24        237
ss, 0.8 V, 85 C            2.05         1.67          4.02         3.88        256
ff, 1.0 V, -20 C           1.04         0.69          4.38         5.66        162
ss, 1.0 V, -20 C           1.47         1.01          4.25         5.33        171
=========================  ===========  ============  ===========  ==========  ==========

Every case decides correctly at 5 mV and 50 mV of both signs. When hot, the input pair's source-gate
voltage falls to about 0.2 V at ff and 0.29 V at ss, while the output common mode stays close to its
cold value. The input pair is then left with 0.09 to 0.10 V across it, so the preamp's gain falls to
about 4 and the StrongARM's share of the offset rises by the same factor. Lowering the common mode would
cost the StrongARM's overdrive at ss_cold.

Limitations
-----------

The preamp is a pole of 10 to 12 ns. For a tap that ramps through the threshold, the decision lags by
up to that time on top of the divider's own tap lag, which the cycle model and the undershoot budget
must include.

The common-mode kickback of 3 to 4 mV on the tap model decays with that model's 30 ns time constant.
It is common to both inputs only while their source impedances match, so VREF's and the taps' high
frequency impedances set how much of it becomes an offset in the regulator.

The wire loads of the benches are estimates on the schematic's inner nets and are removed once the
layout is extracted. Memory of one decision into the next, apart from the kickback figures above, is
not measured.

Testbenches
-----------

==================  ====================================================================
Bench               Prints
==================  ====================================================================
comparator          ``delay_5mv_ns``, ``delay_50mv_ns``, ``correct_5mv``, ``correct_50mv``,
                    ``iq_ua``, ``ipre_ua``, ``kick_diff_uv``, ``kick_cm_uv``
comparator_offset   ``offset_mv`` (centre of the two trip points) and ``hysteresis_mv``
comparator_noise    ``pre_gain``, ``pre_f3db_mhz``, ``pre_tau_ns``, ``pre_cm_v``, ``tail_v``,
                    ``cin_ff``, ``noise_in_uv`` and ``noise_nv_rthz`` (estimates)
==================  ====================================================================

The comparator bench takes about 14 s of one core at each corner and the offset bench about 14 s for
each sample. A decision that never crosses VDD/2 leaves a measure empty, and the run fails.
