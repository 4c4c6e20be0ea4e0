MIM capacitance in the extracted core
=====================================

The extracted netlist of coquad_int1 carries about 300 fF from each Z node to VSS beside the eight
cap_mim_m3_1 units of C1, about 75 fF a unit. One unit drawn alone by the kit's generator and
extracted the same way (``make mim-unit``, 2026-12-24) gives the device itself and a second
capacitance between its two plates:

.. list-table:: One C1 unit (w = l = 24.85 µm) extracted alone
   :header-rows: 1
   :widths: 40 20 40

   * - Element
     - Value
     - Between
   * - cap_mim_m3_1 device
     - 1.250 pF
     - top plate and met3 bottom plate, from the kit's model (2 fF/µm² over 25.0 by 25.0 µm)
   * - extracted capacitor
     - 54.7 fF
     - the same two nets
   * - extracted capacitor
     - 13.6 fF
     - met3 bottom plate and substrate
   * - extracted capacitor
     - 2.6 fF
     - top plate and substrate

The 54.7 fF is the extraction rule for met4 over met3 (84.03 aF/µm² of overlap and 70.52 aF/µm of
edge in the kit's Magic technology) applied to the capm contact, which the technology gives a met4
residue, over the met3 bottom plate. In silicon the capm plate lies between the two metals at the
potential of met4 and takes every field line from it, so this capacitance is the device's own,
counted a second time. The kit's model already widens each plate by 0.15 µm for its edge field. The
extraction style notes that its MIM planes are placed out of order, which is why the capm plate does
not shield met4 here.

The error is in the sign-off's extraction and not in the design, so it stays in the extracted
netlist, and signoff/pending carries it as a tool item. The design is not changed to hide it.

Effect on f0 and Q
------------------

The model of the filter takes the node capacitance of C1 from the netlists that the sign-off
simulates. Its values at tt, recorded in the model from the model bench of the clean-clone run of
2026-12-24, are 5.000 pF of MIM units, 0.457 pF of extracted and estimated wire and 0.225 pF of
device capacitance, 5.682 pF in all on each side, against 10.272 pF on C2. Each side of C1 has four
units, so the second count is 4 × 54.7 fF = 0.219 pF a side, and 5.463 pF remains without it.

.. list-table:: Node totals and their effect, model, tt
   :header-rows: 1
   :widths: 40 20 20 20

   * - Quantity
     - As extracted
     - Without the second count
     - Change
   * - C1 node total (per side)
     - 5.682 pF
     - 5.463 pF
     - −3.9 %
   * - Q, proportional to the root of C1/C2
     - 1
     - 0.981
     - −1.9 %
   * - f0 at a fixed code, proportional to 1/root(C1 C2)
     - 1
     - 1.020
     - +2.0 %

The trim takes out the f0 change. Q in silicon is therefore expected about 1.9 % below the figures
that the sign-off prints for the extracted core (0.677 to 0.700 after trim, so 0.664 to 0.687), well
inside 0.64 to 0.78. Once coquad_int2 is drawn the same count lands on C2 as well, and the ratio
that sets Q recovers most of it.
