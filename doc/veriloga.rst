Verilog-A models
================

Every cell that the generator draws has a linear small-signal model in Verilog-A for link
simulation: the three gain stages ``cml_stage1`` to ``cml_stage3`` and the spiral cell ``spiral``.
Each model keeps the cell's own ports. A stage's model is written from the figures of the
extracted stage at tt, and the spiral's model is the 2-pi network of the ``inductor2`` subcircuit
at the typical corner.

Note that the committed stage figures and models still describe the stage that was landed before the
sizing. The characterisation refuses each sized stage: the fitted output network of stage 1 is up to
7.2 % from the measured output impedance (5.9 % for stage 2), against a bound of 5 %, and stage 3's
own gain does not fall 3 dB within the sweep. The stage models are therefore not valid for the sized
cells, and the tests that compare them with the extracted stages stand as expected failures.

``pember-peak build`` writes ``veriloga/CELL.va`` (``--veriloga FOLDER`` names another folder).
``make build`` writes them to ``build/veriloga`` and compiles each with openvaf into
``build/osdi/CELL.osdi`` through ``python -m pember_peak.outputs.veriloga compile``, which treats
openvaf's warnings as errors. A failing compile stops the build with openvaf's own message, a
missing openvaf stops it with a message that says so, and ``.ci/run`` checks that openvaf is on
PATH. ``signoff``'s [[rebuilt]] holds the committed models to the built ones. The compiled
libraries are not committed.

ngspice loads a compiled model with ``pre_osdi`` in a control block, or with an ``osdi`` line in
``.spiceinit``. An instance starts with N and names a ``.model`` of the module, on which any
parameter can be overridden:

.. code-block:: spice

   .model stage1_model cml_stage1
   nstage1 inp inn outp outn vtail vdd vss stage1_model
   .control
   pre_osdi build/osdi/cml_stage1.osdi
   .endc

Stage model
-----------

.. list-table::
   :header-rows: 1

   * - Port
     - Use in the model
   * - inp, inn
     - differential input, each with cin to vss
   * - outp, outn
     - differential output, each the lower end of its load network
   * - vtail
     - no current and no effect (the tail current is held at its characterised value)
   * - vdd
     - upper end of both load networks
   * - vss
     - reference of every other branch

Each side is drawn as the stage draws it. The peaking spiral (lcoil in series with rcoil) runs
from vdd to a top node, which carries ctop to vss, and the load rload runs from the top node to
the output, which carries cnode to vss. A current source from each output to vss carries the bias
current plus gm/2 times the differential input through a pole of time constant tau, less cff/2
times the rate of change of the differential input, plus the common-mode term. inp drives outn and
inn drives outp, as in the cell, so the differential gain is positive. A conductance gout/2 lies
between the two outputs, which gives each side gout in the differential mode and nothing in the
common mode, where the tail carries the pair's output conductance.

The bias current is set so that the outputs sit at vocm when vdd is vdd0. The common-mode term
moves both outputs by acm times the input common mode's distance from vicm. The common-mode
behaviour is modelled at DC only, and because the bias current is held, the output level follows
vdd one to one. The cell's supply rejection and its response to vtail are not characterised.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Unit
     - Meaning
     - cml_stage1
   * - vdd0
     - V
     - supply of the characterisation
     - 1.2
   * - vicm
     - V
     - input common-mode level of the characterisation
     - 0.9176
   * - vocm
     - V
     - output common-mode level at vicm and vdd0
     - 0.9176
   * - acm
     - V/V
     - common-mode gain at DC
     - -0.2113
   * - gm
     - mS
     - differential transconductance
     - 12.33
   * - cff
     - fF
     - feedforward capacitance from each input to the output it drives
     - 42.96
   * - tau
     - ps
     - time constant of the transconductance's pole
     - 2.034
   * - gout
     - mS
     - differential output conductance per side
     - 0.806
   * - rload
     - ohm
     - load resistance per side
     - 250.3
   * - rcoil
     - ohm
     - peaking spiral's resistance per side
     - 11.88
   * - lcoil
     - nH
     - peaking spiral's inductance per side
     - 1.607
   * - ctop
     - fF
     - capacitance of each node between spiral and load, the spiral's own included
     - 26.53
   * - cnode
     - fF
     - output node capacitance per side
     - 78.29
   * - cin
     - fF
     - input capacitance per side
     - 239.5

The .va files give every value in SI units. The three stages are drawn from one set of sizes, so
their figures agree within one part in a million except cin, which is 239.5 fF, 239.9 fF and
261.5 fF. That figure is measured in the chain, where the Miller share of each stage's input
capacitance follows the load of its own outputs, and stage 3 drives cload alone.

Characterisation
~~~~~~~~~~~~~~~~

``python -m pember_peak.outputs.veriloga characterise`` simulates each extracted stage
(``build/own/CELL.spice``) at tt and writes ``data/smallsignal/CELL.csv``. Its deck holds the
stage ac bench's chain of the three extracted stages, which finds the chain's own output level as
the bench does, and beside it a copy of the stage with its own supply and a reference of eight of
its tail units. The copy's inputs are held at the level that the stage's inputs have in the chain,
and its outputs are left unloaded.

1. The operating point gives vicm, vocm and the copy's supply current. Half of that current flows
   through each load, so the drops from vdd to the top node and from the top node to the output
   give rcoil and rload.
2. Both inputs are moved by 10 mV up and down, and acm is the slope of the output level.
3. An ac sweep from 10 MHz to 100 GHz drives the copy differentially and gives its unloaded gain.
   The same sweep gives the stage's input admittance in the chain, and cin is its imaginary part
   over omega at 1 GHz, as the bench's cin_ff.
4. A second sweep injects 0.5 A into each output in opposite phase with the inputs held, which
   gives the output impedance of one side.

The fit runs from 10 MHz to the frequency at which the copy's unloaded gain has fallen 3 dB
(17.17 GHz for each stage). gout is the difference between the output conductance at 10 MHz and
1/(rload + rcoil). lcoil, ctop and cnode are fitted to the complex output impedance by least
squares on the relative error. gm is the real part of the unloaded gain over the output impedance
at 10 MHz, and cff and tau are fitted to that ratio over the band as gm/(1 + s tau) - s cff. The
characterisation is refused where the fitted network lies more than 5 % from the measured output
impedance, or the model's unloaded gain more than 5 % from the cell's, at any point of the band.
The figures file records both residuals (zout_error 2.20 % and gain_error 2.22 % for each stage).

Note that vdd and vss are both AC ground in this measurement, so the capacitance across the
spiral and that from its lower end to vss cannot be told apart, and ctop holds both. The pair's
gate-drain capacitance loads the output while the input is held, so it is counted in cnode as well
as in cff. tau puts the transconductance's pole at 78 GHz.

The first line of each figures file names its generator, the command, the commit of the run, the
extracted netlist with its sha256, and the corner. The committed figures were made by ``python -m
pember_peak.outputs.veriloga characterise`` at commit e05a1e6 after ``make build``. Two tests hold
them to the cell as it is built: the sha256 of a fresh extraction must equal the recorded one, and
a fresh characterisation must give the same figures within 1e-5. When the layout or the
extraction changes, the figures are made again with the same command after ``make build``, and
``make views`` then writes the models. A stage without a figures file stops ``pember-peak build``
with a message that names the file.

Spiral
------

The spiral's model has the ports LA, LB and sub, and draws exactly the network of the
``inductor2`` subcircuit that the Spiral model document describes. It holds l in series with r
from LA to LB, cacross between LA and LB, and at each end csub/2 to a substrate node that reaches
sub through rsub with csi beside it. Its values are ``elements(coil, values, "typical")`` of the
spiral cell's coil (``w=2u s=2.1u d=149.5u nr_r=4``), stage 1's sized coil. The table gives the
parameters of the generated ``veriloga/spiral.va`` to four digits.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - l
     - 5.358 nH
   * - r
     - 18.70 ohm
   * - cacross
     - 42.37 fF
   * - csub
     - 59.56 fF
   * - rsub
     - 2734 ohm
   * - csi
     - 18.95 fF

Comparisons
-----------

Each stage's model replaces the extracted stage in that stage's own ac bench at tt, with the other
two stages extracted, so the model drives the stage's real successor (stage 3 drives cload). The
model must give the extracted stage's differential gain at 10 MHz within 0.2 dB, its -3 dB
frequency within 5 %, and its magnitude within 0.5 dB at every point up to twice the extracted
stage's -3 dB frequency. The spiral's model and the ``inductor2`` subcircuit are each driven at LA
with sub grounded, once with LB shorted to ground and once with LB open, and the model's impedance
must lie within 1 % of the subcircuit's at every point from 10 MHz to 50 GHz.
``tests/test_veriloga.py`` runs each comparison, and ``python -m pember_peak.outputs.veriloga
compare`` prints them after ``make build``. The figures below were printed by that command at
commit bf1a2f3.

.. list-table::
   :header-rows: 1

   * - Cell
     - Gain at 10 MHz, extracted and model
     - -3 dB frequency, extracted and model
     - Largest magnitude step up to twice that frequency
   * - cml_stage1
     - 8.529 dB, 8.529 dB
     - 2.248 GHz, 2.248 GHz (+0.01 %)
     - +0.001 dB at 3.981 GHz
   * - cml_stage2
     - 8.529 dB, 8.529 dB
     - 2.056 GHz, 2.056 GHz (-0.01 %)
     - -0.000 dB at 1.995 GHz
   * - cml_stage3
     - 8.529 dB, 8.529 dB
     - 7.886 GHz, 7.885 GHz (-0.02 %)
     - +0.059 dB at 15.67 GHz

The spiral's largest impedance error prints as 0.000 %, at 26.2 GHz with LB open. Its parameters
are written to seven digits.

The tests also show that each comparison refuses a model with one parameter doubled. Doubling
lcoil leaves the gain at 10 MHz where it was, so the gain comparison is shown with gm doubled. The
figures below were printed by ``python -m pytest -s tests/test_veriloga.py -k doubled`` at commit
bf1a2f3.

.. list-table::
   :header-rows: 1

   * - Cell
     - gm doubled, gain at 10 MHz
     - lcoil doubled, -3 dB frequency
     - lcoil doubled, largest magnitude step
   * - cml_stage1
     - 14.549 dB (+6.02 dB)
     - 2.569 GHz (+14.3 %)
     - +0.681 dB at 4.467 GHz
   * - cml_stage2
     - 14.549 dB (+6.02 dB)
     - 2.233 GHz (+8.6 %)
     - +0.547 dB at 4.074 GHz
   * - cml_stage3
     - 14.549 dB (+6.02 dB)
     - 10.12 GHz (+28.3 %)
     - +1.599 dB at 7.499 GHz

With l doubled, the spiral's model lies 1843 % from the subcircuit at 17.7 GHz with LB shorted.

Limits
------

The stage models hold at tt and at the chain's own input level only. They are fitted up to each
stage's unloaded -3 dB frequency, and the comparisons reach 15.8 GHz. The input capacitance is the
in-chain figure at 1 GHz and does not follow another load's Miller share.
