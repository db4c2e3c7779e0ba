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

The preamp's tail is four fingers of the bias diode (16u/2u), about 4 uA. The input pair (80u/0.6u,
48 um\ :sup:`2` each) runs at 15 nA/sq, so that at ss_cold its source sits 0.38 V above the input and
the tail keeps 0.12 V. The bulk is tied to the source to avoid the body effect.

The loads are NMOS diodes (0.5u/3u) with a cross-coupled pair of about a fifth of their W/L. Because the
cross-coupled devices would be narrower than the minimum width, their ratio is taken in length
(0.15u/4.5u). The diodes set the output common mode at 0.51 V at ss_cold, about 140 mV above the
StrongARM's threshold. The loads are half the length of the first design's, for a preamp time constant
near 6 ns on the schematic rather than 10 to 12 ns (Design notes, Comparator).

The StrongARM's input pair is 4u/0.5u. At 1 um\ :sup:`2` per device the StrongARM gave 1.2 mV of a
1.5 mV offset sigma, so the area was doubled, which also doubled the common-mode kickback. The
regeneration devices are 1.5u/0.2u and the four precharge devices are 0.5u/0.13u.

The latch nodes drive equal inverters rather than the NAND gates themselves. A NAND input's load
depends on the state of the RS latch, and driving it directly moved the trip point by 0.5 mV toward the
held decision.

Results
-------

The comparator is drawn (Layout), and the figures below are from its extracted layout (capacitance
only) with the tap model (60 kOhm with 0.5 pF) on both inputs and one ``sg13g2_inv_1`` and one
``sg13g2_nand2_1`` input on each output. The first four rows are from the comparator bench in the
comparator's own configuration (``signoff run signoff/comparator.toml``, CI run of this landing). The
offset, preamp time constant and noise are from one run each of the comparator_offset and
comparator_noise benches on the same extraction, with no mismatch drawn, so the offset is the layout's
systematic part only.

=============================================  =======  =======  =======
Figure                                         ss_cold  tt       ff_hot
=============================================  =======  =======  =======
delay for 5 mV, worst sign (ns)                2.62     1.31     0.91
delay for 50 mV, worst sign (ns)               2.03     0.97     0.71
correct decisions at 5 mV and 50 mV            yes      yes      yes
supply current with the clock running (uA)     5.98     6.55     7.35
preamp current (uA)                            3.92     4.09     4.20
differential kickback at 5 mV (uV)             379      456      664
common-mode kickback (mV)                      4.6      5.5      6.1
systematic offset (mV)                         -0.083   -0.073   -0.093
preamp time constant (ns)                      7.3      8.3      7.5
input-referred noise, estimate (uV rms)        138      151      201
=============================================  =======  =======  =======

On the schematic the preamp's time constant was 5.7 to 6.5 ns. Each of its output nodes carries about
22 fF of wiring in the layout, against the 2 fF that the schematic benches had assumed, which slows it by
about a quarter.

The delay runs from the rising edge at the ``clk`` pin to the later of ``outp`` and ``outn`` crossing
VDD/2, with the RS latch starting in the opposite state. The supply current is that of the
comparator's own VDD pin, averaged over two clock periods of a transient. The preamp current is the
same pin's current in a quiet part of the precharge phase, so it includes the latches' leakage.

The offset is found by bisection to 10 uV from both latch states, each trial starting from an operating
point. Over 40 fixed-seed mismatch samples on the first schematic its sigma was 1.18 mV at tt and
1.20 mV at ss_cold, with a mean within 0.2 mV of zero; the present schematic gave 1.25 mV at tt over 20
samples (Design notes, Comparator). No mismatch has been run on the extraction. The trip points from the two latch states agree within
0.08 mV.

The noise is the preamp's output noise from 1 kHz to 10 GHz divided by its gain, with the tap model's
resistors silent. It is an estimate, because ngspice's devices are silent in transient and the
StrongARM's own noise during regeneration is not simulated.

Supply and temperature crossings
--------------------------------

The comparator and comparator_offset benches were run on the extracted layout at the four crossings of
the ranges (Design notes, Crossings). The delay at 5 mV is 0.92 to 2.65 ns, every decision is correct,
and the systematic offset stays within 0.1 mV. The noise bench was not run there.

Limitations
-----------

The preamp is a pole of 7 to 8 ns on the extraction. For a tap that ramps through the threshold, the
decision lags by up to that time on top of the divider's own tap lag, which the cycle model and the
undershoot budget must include.

The common-mode kickback of 4.6 to 6.1 mV on the tap model (extracted) decays with that model's 30 ns
time constant. It is common to both inputs only while their source impedances match, so VREF's and the
taps' high frequency impedances set how much of it becomes an offset in the regulator.

Memory of one decision into the next, apart from the kickback figures above, is not measured.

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
