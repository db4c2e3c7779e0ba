Layout
======

The comparator, the divider and the sinking loop are drawn, each by one KLayout Python script in
``layout/`` that places the kit's PCells (SG13_dev nmos, pmos, rppd, cmim, ptap1, ntap1) and draws its
own wiring. ``make layout`` writes the GDS files to ``build/layout``, and ``make layout-plots`` makes the
pictures below from them (``doc/plot_layouts.py``). Each block has a configuration of kind analog in
``signoff/`` that runs the kit's KLayout DRC, signoff's LVS and a capacitance-only extraction, and holds
one row on the block alone. The models configuration simulates the three blocks from their extractions
in every locked row. The power array, the bias and the top level stay schematic.

==========  ==============  ===============  ===============================================
Block       Area (um2)      Wiring (fF)      Row of its own configuration
==========  ==============  ===============  ===============================================
comparator  1677            131              decision at 5 mV within 4 ns, and correct
divider     17981           738              mid-tap ratio within 0.001 % of one half, and
                                             every tap within 2 ns of VOUT
sink_loop   7192            414              window edges, 0.3 to 0.8 and 2.2 to 3.4 LSB
==========  ==============  ===============  ===============================================

Areas and wiring are from the pex check of each block's configuration. Every port is labelled as text on
Metal2 in the block's top cell.

Comparator
----------

.. image:: plots/layout_comparator.png

The preamp's input pair is a common centroid, A B B A over B A A B, in units of 20u with two fingers,
with a dummy finger at each end whose terminals are all on the tail, so that LVS drops it. The pair
sits in an n-well of its own at the tail, as its bodies are in the schematic. Every other pair (loads,
cross-coupled pair, StrongARM inputs and latch) is mirrored about the cell's axis, and the tail is two
mirrored halves. The kit's inv_1 and nand2_1 are placed from the standard-cell GDS. The routing channels
keep the same track order seen from either side, and supply tracks shield the latch nodes from the
preamp outputs and inputs (Design notes, Drawn blocks).

Divider
-------

.. image:: plots/layout_divider.png

The 24 rppd units and two dummies stand in one row at a 3 um pitch, ordered
``XADDAADDAADDBCAADDAADDAADX``: A runs from VOUT to tap_lo (11 units), B from tap_lo to tap_mid, C from
tap_mid to tap_hi and D from tap_hi to VSS (11 units). A and D share their first and second moments
about the centre, so the mid tap is a common centroid of 12 units against 12, also for a quadratic
gradient. The centroids of tap_lo and tap_hi lie half a pitch apart. The dummies are shorted over their
bodies and tied to VSS.

The five compensation capacitors (cap_cmim) are stacked in a column right of the row. The four large
ones are 90 um wide, so that the column keeps close to the row's height, and the two 11c capacitors
across the middle units have the same shape. Each of the five nets has a vertical Metal3 spine between
the row and the column, which meets its Metal2 track in the channel. A top plate reaches its spine
through a TopMetal1 sheet that covers the whole plate, a bottom plate through a Metal5 strap. The
bottom plates sit on VOUT, VSS and tap_mid, so that their capacitance to the substrate stays off tap_lo
and tap_hi.

Sinking loop
------------

.. image:: plots/layout_sink_loop.png

The sink, the park diode and the two window copies are one row of 20 single fingers of 10u/2u,
``XSPPSSPPSCOSPPSSPPSX`` (S sink, P park diode, C and O the starved and overloaded copies, X dummies at
VSS), mirrored about its centre, so that the sink's and the park diode's centroids coincide with the
row's. The copies sit half a pitch either side of the centre. The OTA's input pair is A B B A over
B A A B from 12u/1.66u fingers with dummies, in an n-well at the tail, and its mirror load is A B B A
from 1.2u/8u fingers. The five window reference strings stand side by side, each one PCell with its
inner nodes on the shared diffusion. The Miller capacitor is a 47 um square cmim with VOUT on its top
plate.

Planted fault
-------------

``tests/faults/comparator_crossed_pair.patch`` wires the gate of one inner A quadrant of the comparator's
input pair to inn instead of inp, a crossed connection in the common centroid. The comparator's
configuration lists it as a fault that its LVS must catch.
