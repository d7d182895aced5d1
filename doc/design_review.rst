Design review of the ammvec plan
================================

The plan was checked before any circuit was drawn by working concrete cases through
it: headroom and range at the slow cold corner, the trim arithmetic, the decoder's
timing against the register, and the CPU time of the longest bench. Each row below
is a case that failed on the plan as first written, with the change that was made
and the run or test that now shows it. A row marked *open* is still listed in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 28 10 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The network was re-centred for the amplifier load alone. The Q trim only adds
       capacitance, so at mid code each Q output carried about 140 fF more than I and
       codes 8 and 24 landed about 16 degrees off at tt.
     - blocking
     - Re-centred with the Q bank at mid code and its off switches on Q, and an equal
       fixed MIM across the I outputs. The null sits at code 4 at tt.
     - ``qaf_trim`` prints ``null_code`` (project row ``quad_null_code``, 3 to 5 at tt);
       ``tran``
   * - Rollett K with ports on the bare gates reads about 0.08 at 0.1 GHz, because the
       gate port is lossless apart from Cgd. The amplifier with its network is stable.
     - blocking for the stability rows
     - Port 1 at in_p/in_n through the whole network, port 2 at sum_p/sum_n with the
       combiner attached, the other amplifier all bleed.
     - ``kstab`` (``stability_i``, ``stability_q``)
   * - Single-inverter drivers give one-cold gates. At code 0 each I cell splits between
       cross and bleed, so the phases look right and only the gain, 6 dB low, shows it.
     - blocking for gain_mean
     - Two inverters on VDD per gate, enables active high, exactly one per cell.
     - ``steer`` (project row ``steering``) and the planted fault
       ``tests/faults/driver_polarity.patch``
   * - The gain trim was sized in tail current. gm grows about as I^0.6, so three 0.6 dB
       current steps give far less gain reach than planned, and the I/Q imbalance after
       the Q trim can reach 2.5 dB.
     - costs margin
     - The trim is judged in channel gain (codes 0 and 8 against gtrim) and each
       correction is split between both DACs.
     - ``dac_trim`` (``gain_trim_span``); ``trim``
   * - A code launched on the capture edge races the register in Icarus. The leading arm
       was not stated, so a table built the other way round puts code 8 at -90 degrees
       and the solver reads 180 degrees of quadrature error.
     - blocking
     - Codes are presented half a clock before their capture edge and windows are
       referred to capture edges. I leads Q, and code 8 is Q through the cross path.
     - ``tran``; ``tests/test_function.py``; ``tests/test_table.py``
   * - A transient with mid trims at every corner leaves the whole corner quadrature error
       in the Q windows, up to about 17 degrees at ff_cold against 11.25.
     - blocking for function
     - ``tran`` is a command bench that solves the trim first and loads the codes after
       reset. Phase changes never clear the trim registers.
     - ``tran`` at every corner (``function``, ``function_typical``)
   * - Taking quadrature as the difference of wrapped angles returns -360 degrees when the
       I angle is 150 degrees. A dead Q channel or a correction past the end codes was
       taken as a valid trim.
     - blocking
     - Every phase difference is the angle of a product with a conjugate. A missing or
       non-finite state, an imbalance beyond 3 dB, or a correction more than one step past
       an end code is an error.
     - ``tests/test_trim.py`` (planted +4 and -4 degrees, set rotated to 0, 90, -90 and
       170 degrees, and each refusal)
   * - A binary MIM bank has steps that grow with the switched capacitance, and the units
       follow the cap corner, so the reach on the fast side shrinks at cap low.
     - costs margin
     - Bank sized from its per-code curve at the corners (58, 116 and 232 fF), with the
       trim solved on measured per-code tables.
     - ``qaf_trim`` at every corner (``quad_trim_span``, and ``step_max_deg`` printed)
   * - Gate drivers fed from a bias rail drew about 180 fC per code step and drooped the
       cascode bias by about 70 mV over the transient.
     - costs margin
     - Drivers are inverters on VDD and the on cascode gate sits at VDD, so there is no
       cascode bias rail.
     - ``tran`` prints ``bias_droop_mv`` (the vg node)
   * - The gain chain assumed 100 fF on each sum node and an ideal network, which puts the
       mean gain at ss_hot about 3 dB above what sized devices give.
     - could block gain_mean
     - Budget from sized devices (about 186 fF per sum node at tt), cascodes at twice
       the input current density, 2.5 mA per amplifier.
     - ``trim`` at ss_hot (``gain_mean``)
   * - The loaded network is not in quadrature at 2.3 and 2.5 GHz once it is trimmed off
       mid code, and this adds to the trim residual.
     - costs margin
     - The cardinal states are measured at 2.3, 2.4 and 2.5 GHz and the codes that
       minimise the worst-frequency rms are chosen.
     - ``trim`` (``phase_rms_trimmed``)
   * - The shunt resistors' noise adds on one diagonal and cancels on the other, and a
       source resistor at 85 C reads the noise figure about 0.8 dB low.
     - cosmetic for the row
     - The noise bench refers the noise figure to a source at 290 K (its resistors are
       quiet and kT0 is added from the gain) and prints the noisy diagonal beside the
       figure of code 4.
     - ``noise`` (``nf_db``, ``nf_diagonal_max_db``)
   * - Changing states with ``alterparam`` and ``reset`` reloads the SKY130 models in every
       state and takes the trim bench far past the CI budget.
     - costs CI time
     - States change by ``alter`` on the enable and trim sources within one run.
     - CI wall time in the README
   * - The rows that the specification states on the extracted core (rms phase error, rms
       gain error, mean gain) sit in a configuration of kind models, which simulates
       schematics and asks for no DRC, LVS or extraction, so they can pass on the
       schematic alone.
     - blocking for a release
     - ammvec_core is drawn, and its layout key in ``signoff/ammvec.toml`` makes every
       bench there simulate the extracted core, with qaf, dac and bias as schematic.
       ``signoff/ammvec_core.toml`` (kind analog) adds DRC, LVS and one row on the core
       alone.
     - ``signoff/ammvec.toml`` (every row on the extracted core);
       ``signoff/ammvec_core.toml`` (``core_gain_i``, DRC, LVS)

Review of the first cut and of the plan for the corners and the drawn core
---------------------------------------------------------------------------

The first cut was measured at the corners of the limits file with the project's own
benches and short review decks, and the plan for closing the corners and drawing the
core was checked against the sign-off manual. The rows below are what failed, with the
change and the run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 28 10 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Noise figure 14.71 dB at ss_hot against 15 dB, with the input pairs at gm/Id near
       12 making 61 % of the output noise, and extraction still to come.
     - costs margin
     - Input devices doubled in width at the same current, and the network re-centred on
       the extracted core with its shunt resistors free (48 ohm on I, 110 ohm on Q).
       13.20 dB at ss_hot on the extracted core.
     - ``noise`` at every corner (``noise_figure``); the note on the noise margin
   * - Nothing said which gain-trim pairs the procedure may choose, and with both at 7 the
       follower sinks sat inside the triode region at ss_cold. Once the supported pairs
       were run, the follower sinks kept 15 mV at ss_hot.
     - blocking for the 45 degree states
     - Supported pairs are those with gtrim_i + gtrim_q within one of 8, as the solver
       picks them. The followers were doubled, which lifts the outputs; 65.6 mV at
       ss_hot.
     - ``headroom`` in ``signoff/ammvec_schematic.toml`` (project row ``headroom``, at
       least 50 mV, every supported pair, every corner)
   * - The 45 degree states route 22 of 30 units into the loads, the sum nodes drop by
       about 150 mV and those states land late, which the trim cannot see.
     - costs margin
     - Measured and split by mechanism. The follower sinks' drain capacitance and the
       cascode drains' common mode make most of it. Taken out later at its cause (see the
       last section).
     - ``headroom`` prints ``cm_spread_mv``; the note on the state-dependent phase
   * - The steer bench wrote out every state by hand (721 lines) beside the generated
       code table that the other decks use.
     - cosmetic
     - steer sets its states from ``benches/include/codes.spice``.
     - ``steer`` (project row ``steering``), same figure as before
   * - The compression bench drove code 0 only, where the fewest units flow into the
       loads.
     - could hide a miss of the stretch row
     - ``p1db`` drives codes 0 and 4 and prints the worse.
     - ``p1db`` (``output_p1db``, stretch)
   * - With the core's layout key in the main configuration, every deck gets the
       extracted core, whose devices are renumbered, so steer and any bench reading
       device operating points stop with no such vector, and the driver fault can no
       longer be caught.
     - blocking for CI
     - ``signoff/ammvec_schematic.toml`` holds steer, headroom, their rows and the
       driver polarity fault on the schematic, with its own locked limits (corners).
     - ``signoff run signoff/ammvec_schematic.toml``
   * - A crossings configuration in ``signoff/`` would be run whole by CI, and its rows
       would fail CI where the specification lets a crossing be listed.
     - blocking for CI
     - The crossings and the mismatch runs at ss_hot and ff_cold live in ``crossings/``
       and run from ``make crossings`` and ``make mismatch``.
     - ``doc/crossings.rst``, ``doc/mismatch.rst``
   * - The analog configuration cannot include the main limits file, which is of kind
       models, so its corners would have been typed by the project and not locked.
     - breaks a requirement
     - ``signoff/drawn.limits.toml`` is a locked copy with kind analog, the kit and
       the four corners, which every drawn block's configuration includes.
     - ``signoff lock``
   * - The first drawing of the core carried 142 fF of wiring on each sum node against an
       estimate of 15 fF, and the core lost 2.4 dB of gain.
     - costs margin
     - Buses moved to m4, straps passed under them, neighbouring units face each other
       with the same sum net. 95 fF per sum node.
     - ``core_gain`` (project row ``core_gain_i``); the note on the sum-node wiring
   * - Crossings ff_hot_low and ss_rc_low (res and cap low at 85 C), on the schematic with
       the wider input pairs before the network was re-centred: the trim refused, with
       the quadrature null about two steps below code 0.
     - blocking at those crossings
     - The network was re-centred on the extracted core; the null sits at code 4 at tt
       and every crossing now trims.
     - ``make crossings`` (``doc/crossings.rst``); ``qaf_trim`` (``quad_null_code``)
   * - Crossings ss_rc_low and ff_hot_low on the drawn core: the tail sinks kept 12.9 and
       32.7 mV against the 50 mV headroom row, because the tail level follows a
       res_high_po while the sinks' saturation voltage follows the devices.
     - costs margin at those crossings
     - Tail level resistor from 6.2 to 7.7 kohm; 59.0 and 81.2 mV.
     - ``make crossings`` (``headroom`` at the crossings); ``headroom`` in CI at the
       four corners; the note on the tail level with res low

Review of the plan for the model, the decoder's bench and its flow
------------------------------------------------------------------

The plan for the model, the rest of the decoder's verification, its flow and the
planted faults that were still listed was checked against the specification and the
sign-off manual before they were built. The first two rows are the faults found in that
plan. The others are cases that the model, the logic bench and the flow must catch, with
the run that now shows each.

.. list-table::
   :header-rows: 1
   :widths: 28 10 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Block runs over the band alone (2.3 to 2.5 GHz) would leave the model's record at
       2.2 and 2.6 GHz, and a mismatch Monte Carlo of the model, with parameters that no
       CI simulation makes, because benches share no results.
     - breaks a requirement
     - The model bench sweeps every block run from 2.2 to 2.6 GHz (17 points in CI, 81
       for the record). The Monte Carlo was dropped.
     - ``model`` at every corner; ``make model-record``
   * - Each cell measured alone routes 1 to 8 units, 0.3 to 0.45 V of common mode away
       from any real state. The 45 degree states' common-mode phase would then land in
       cell 3 as about 0.35 LSB of false step error, and the state-dependent term could
       not be fitted.
     - risks model_agreement and the DAC step row
     - Each cell is measured by difference inside a real state (the whole channel routed,
       only cell k turned from straight to cross, half the change) at 15 and 22 routed
       units, and the model is linear in routed units between them.
     - ``model`` (``model_agreement`` at tt, project row ``dac_step_error`` at every
       corner)
   * - A DAC cell that is short of its binary weight (one tail unit left out of cell 3)
       moves every state by a fraction of a degree and is easily lost in the rms phase
       error.
     - could pass unseen
     - The model prints the worst DAC step against the mean step, complex, from the cell
       gains, with a project row at 0.25 LSB. Clean figures are 0.02 to 0.05 LSB and the
       fault reads 0.80 LSB at tt.
     - ``model`` (``dac_step_error``); the planted fault
       ``tests/faults/missing_tail_unit.patch``
   * - A decoder that reloads or clears the trims on a phase change passes any bench that
       checks only the enables, and every part would then lose its trim at the first
       phase step.
     - blocking for the function in a system
     - The logic bench checks the trim outputs on every cycle, with phase changes while
       the trim inputs move and trim_load is low. Expected enables come from a file that
       the table generator writes, so the table is never typed twice.
     - ``logic`` (``logic_failures``, ``logic_vectors``); the planted fault
       ``tests/faults/phase_reloads_trims.patch``
   * - An output that resets to no defined value, or an input that reaches an output
       unregistered, is not seen by a bench that drives known inputs.
     - blocking for start-up in a system
     - The reset test drives every input unknown, asserts reset and counts every unknown
       or floating output bit, before and after a clock edge with reset held.
     - ``logic`` (``logic_reset_unknowns``)
   * - The stock flow repairs one corner, and its first run missed setup by 0.19 ns at the
       slow corner, where Yosys had mapped parts of the decode table into half adders, and
       reset removal at the reset flops by up to 0.57 ns.
     - blocking for the flow rows
     - CORNERS = slow fast with both Liberty views, no adder map, synthesis given the 3.0 ns
       period, port budgets counted from the built clock tree, and a 0.3 ns slew limit
       that shortens the removal time. The 5 % derate and the 3.0 ns clock are kept.
     - ``flow`` (``flow_setup_slack``, ``flow_hold_slack``, ``flow_route_violations``)

Review of the drawn core and of the plan for accuracy
-----------------------------------------------------

With the specification signed off, the drawn core was measured from a clean CI run, and
the plan for the accuracy work (the network's quadrature across the band, the
state-dependent phase and the compression point) was checked before it was built. The
rows below are what that found, with the change made and the run that now shows each.

.. list-table::
   :header-rows: 1
   :widths: 28 10 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The worst rms phase error after trim (3.24 degrees at ss_hot, -40 C, 1.98 V) sat at
       a band edge. The I and Q arms' phase difference moved by about 7.5 degrees from
       2.3 to 2.5 GHz, which a trim at 2.4 GHz cannot flatten, because the gates' load and
       the unequal shunt resistors broke the all-pass network's constant 90 degrees.
     - costs margin
     - The network's values come from ``python/ammvec/network_fit.py``, a fit against the
       gates' measured load at every corner and trim point. The slope is now about
       4 degrees at ss_hot and 2 at tt. The I line resistor is gone and the noise figure
       fell by about 0.5 dB. The 2 degree target at the band edges is still missed at
       ss_hot (3.3 to 4.0 degrees).
     - ``trim`` prints ``quadrature_edge_max_deg``; stretch row ``phase_rms_fine``; the
       note on flat quadrature
   * - The trim procedure measured the I states at mid qtrim only. The Q bank loads the
       input node that both arms share, so every qtrim code turns the I arm too, and the
       solver's quadrature was wrong by about 1.5 degrees a code at ss_hot.
     - costs margin
     - Codes 0 and 16 are measured at every qtrim as well, and both arms are taken at the
       same code (60 cardinal states instead of 46).
     - known-answer test with a turn shared by both arms (``tests/test_trim.py``);
       ``trim``
   * - The 28 states that mix I and Q sat 0.3 to 0.6 degrees late against the cardinal
       states after trim, because they route more units and pull the sum nodes down.
       Two steering changes tried earlier made it worse.
     - costs margin
     - The follower gates are AC-coupled and biased at VDD, so the followers and their
       sinks sit at one operating point in every state, and a small nfet varactor on each
       sum node cancels the cascode drains' share. Loads at 280 ohm and sinks at 2.4 mA
       win back the coupling divider. The gates' load is unchanged.
     - ``trim`` prints ``mixing_offset_deg``; ``phase_state`` and ``mixing_states``
       (study benches); the note on the state-dependent phase
   * - The compression stretch row was missed and where the chain compresses was never
       measured.
     - stretch row only
     - ``benches/compression.spice`` splits it by stage: the input pairs compress first,
       the followers add a quarter, the network stays linear. Three attempts within the
       supply and noise budgets are recorded, and the best drawn one (-10.45 dBm for
       1.1 mA) was not kept.
     - ``p1db`` (``output_p1db``, stretch, listed as missed); the note on output
       compression
   * - ``benches/phase_state.spice`` kept its own copy of the core from before the followers
       were doubled, so it no longer simulated the product.
     - study bench wrong
     - It simulates the product alone, with its hooks on the top level's sum-node ports
       and its junction study on the product's own devices.
     - ``signoff sim benches/phase_state.toml phase_state``
   * - ``procedure.py`` held the ngspice runner and the deck fragments that five other
       modules import, beside the trim procedure.
     - cosmetic
     - The runner, the deck fragments and the bench command are in ``ammvec.ngspice``.
     - pytest (``tests/test_ngspice.py``)
   * - The plan put new trim rows at every corner and supply-temperature point, and more
       checked states on every trim run, while CI already took 815 to 1505 s of its
       30 minutes.
     - blocking for CI time
     - New trim rows take the specification row's corners and points (``phase_rms_fine``
       adds no run), and CI is measured on a whole run before it lands. The first whole
       run took 2378 s. A state is now measured once where the trimmed and mid-code sets
       coincide, the configurations run side by side and the model bench runs its block
       runs in parallel, which gave 1832 s, still 32 s over the aim.
     - CI wall time in the README; the note on the CI time


Review of the accuracy work and of the plan for modes and views
-----------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 28 10 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The specification asks for a small series resistor that equalises the I and Q gain,
       and the network fit had taken it out.
     - breaks a requirement
     - Restored in the Q line as 24 res_high_po segments of w 5.73 um (about 21 ohm at
       tt), its length a variable of the fit beside the other values. The I line was tried
       and weakened the arm that was already weaker. It costs 0.34 to 0.39 dB of noise
       figure (13.25 dB at ss_hot against the 13.5 dB target).
     - ``noise``, ``qaf_trim``, ``trim``; the note on flat quadrature
   * - The fit drove the Q shunt MIM to its bound, 79 um square, about half the drawn
       core's area.
     - costs area
     - The two shunt halves join directly. q_p and q_n both sit at vg through the series
       inductors, so the branch carries no DC current. Putting the MIM back on the same fit
       raised the modelled band edge at ss_hot from 3.27 to 3.83 degrees.
     - ``qaf_trim``, ``trim``; the note on flat quadrature
   * - The documents said that a code change no longer moves the outputs. That holds at DC
       only: the sum nodes' step passes through the coupling MIMs and decays with a time
       constant of 8 to 14 ns, and a mute makes it up to 0.44 V.
     - wrong document
     - The eight-code transient prints the largest common-mode step across a code change
       (``cm_step_max_mv``), the unmute transient prints the step at unmute and what is
       left 30 ns later, and the README and the datasheet give those figures.
     - ``tran``; ``unmute``
   * - The datasheet's decoder section gave the transient's older figures.
     - wrong document
     - The section carries the figures of the CI run that its tables name.
     - ``tran``
   * - CI took 1866 s, past the 30-minute aim. The missing tail unit fault reran the whole
       model bench at four corners, and the plan added the 6-bit states, mute and a long
       transient at four corners.
     - blocking for CI time
     - The DAC step row reads a bench of its own (the cells' gains at 2.4 GHz, about 8 s a
       corner) that its fault reruns. The trim bench measures the mid-code states only on
       mismatch samples and the odd 6-bit states only on the nominal part, which are the
       runs whose rows read them. The eight-code transient starts from an operating point
       in its first code and measures from edge 4. Mute isolation is measured in the
       return-loss deck's state loop. With these the unmute transient (about 77 ns through
       the decoder at four corners) fits in CI.
     - CI wall time in the README; the note on the CI time
   * - Mute from a 45 degree state lifts the sum nodes by up to 0.44 V, and the recovery
       after unmute takes about 30 ns, so it cannot be measured inside the eight-code
       transient.
     - blocks CI
     - A transient of its own: code 4, mute held 30 ns, code 4 held 30 ns, with the row on
       the first window's phase and the gain, phase and common-mode figures printed. The
       first window's gain misses its 0.5 dB design target at ss_hot, ss_cold and tt. A
       shorter coupling time constant costs more gain than the core's row has room for,
       and a mute that keeps the I channel in the loads meets both targets but adds a fast
       phase error after unmute, so neither is built yet.
     - ``unmute`` (``unmute_phase_error``); the note on mute
   * - Folding the mode into the table's decode would add a logic level on the phase path,
       which had 0.086 ns of setup slack. The plan's fix, the whole 64-entry table after an
       input register, still missed setup at the slow corner by 0.48 ns, because the
       register's clock-to-output delay there is about as long as the input budget it
       replaced.
     - blocks CI
     - The mode selects the index and the first register also looks up its place in the
       first quadrant; the second stage turns, signs, mutes and registers the enables. The
       floorplan is at 40 % utilisation.
     - ``flow`` (``flow_setup_slack``, ``flow_hold_slack``)
   * - In co-simulation the decoder's input bridges had an unknown band between 0.3 and
       0.7 of the supply, and Icarus counts 0 to x and then x to 1 as two rising edges, so
       both register stages moved on one clock edge (45.7 degrees in the first transient).
     - wrong result
     - The bridges switch at one threshold, half the supply.
     - ``tran``
   * - The transients solved their operating point before the decoder had run, with every
       enable low, and the output common mode then took about 60 ns to recover at ss_hot.
     - wrong result, costs CI time
     - The operating point holds the enables and trims where the decoder puts them, and
       reset and the trim load come before the first clock edge.
     - ``tran``; ``unmute``

Review of the plan for drawing every block
------------------------------------------

The plan for drawing the network, the DACs and the bias was checked against the sign-off
manual and the landed project before the blocks were drawn, and the drawing itself
turned up three more cases. The rows below are what failed, with the change and the run or
configuration that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 28 10 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - With the DAC drawn, every bench of ``signoff/ammvec.toml`` simulates the extracted
       DAC, whose devices are renumbered. The model's block runs read the DAC unit
       current by its schematic device name, so the model bench would stop at every
       corner, and the missing tail unit fault patched only ``spice/dac.spice``, which no
       longer reaches the simulated circuit.
     - blocks CI
     - The model's gain-trim law is each channel's own AC gain at every gtrim code against
       mid code, so nothing in the main configuration reads a DAC device by name. The
       fault is one patch to ``layout/dac.py`` and ``spice/dac.spice`` (a cell 3 slot
       becomes a dummy), rebuilt with ``make layout``, so LVS still matches and the
       extracted DAC carries it. The DAC's own row reads the tail currents at its ports
       through the bench's sense sources.
     - ``model`` (``model_agreement``) and ``dac_step`` with the fault in
       ``signoff/ammvec.toml``; ``dac_ratio`` (``tail_binary_ratio``) with the same fault
       in ``signoff/dac.toml``
   * - A row on the network alone was to load it with a fixed capacitance for the gates,
       which misses the gates' conductance and its spread over the corners.
     - breaks a requirement
     - The network bench loads the drawn network with the schematic core, DACs and bias
       through ``spice/ammvec.spice``, as qaf_trim does.
     - ``network`` (``network_quadrature``) in ``signoff/qaf.toml``
   * - With every block drawn but no top level, the wiring between the blocks stays an
       estimate, and the old estimates (8 fF on each gate line, 20 fF on each DAC
       reference) came from no floorplan.
     - costs margin
     - The estimates in ``spice/ammvec.spice`` are set from the planned floorplan's lengths
       and Magic's area and fringe values for each metal: the gate lines, the 24 cascode
       gate lines and 8 tails, the DAC references, vg and vsf. The README says that the
       top level is not drawn, and no figure is called fully extracted.
     - every bench of ``signoff/ammvec.toml``; ``tests/test_benches.py`` keeps the bias
       bench's copy of the top level equal to it
   * - Three more configurations and four extracted blocks add to a CI run that already
       took 1143 to 1164 s.
     - blocks CI
     - The block configurations run beside the main one, each with one short bench at
       four corners and its antenna check at tt. CI is measured on a whole run: the first,
       with the DAC in 3 um fingers, took 2093 s, and with the DAC redrawn in 9 um fingers
       it took 1487 s.
     - CI wall time in the README; the note on the CI time
   * - The drawn network read about 5 degrees lower in quadrature than its schematic,
       because Magic extracts the poly of the 50 resistor heads on q and lq as wiring
       besides the capacitance of the kit's model. With every block extracted, the trim
       solve picked qtrim 2 at every corner.
     - costs margin
     - The lumped inductors, which are outside every drawing, were refitted around the
       extracted network and blocks (fit11). That flattened the band but left the null at
       code 3 at tt. Moving it by the fixed I capacitor would add 1.7 dB of imbalance, so
       it waits for a fit of the drawn values with the extracted parasitics and a redraw.
     - ``qaf_trim`` (``quad_null_code``, ``quad_trim_span``); the note on the drawn
       network's offset
   * - The bias mirrors, drawn in equal fingers, gave 105 uA into each DAC at tt and a
       follower sink 16 % stronger with a fingered reference, because the single-finger
       schematic had been sized in other model bins.
     - wrong result
     - The schematic gives each mirror its drawn fingers, the reference is two 6 um
       fingers, and xmir_n is 6.15 um. vg moves by -12.5 to +7.6 mV.
     - ``bias_point`` (``dac_reference_current``) in ``signoff/bias.toml``; ``headroom``;
       the note on the bias mirror fingers
   * - The drawn DAC's 3 um fingers gave a unit current 3.5 to 4.5 % under the schematic's
       single 45 um devices, for the same reason, and 331 extracted transistors per DAC.
     - costs margin
     - The tails and the fixed reference part are drawn in 9 um fingers. The extracted
       DAC has 157 transistors, and its unit current lies within -0.1 to +0.5 % of the
       schematic's in ``dac_ratio``.
     - ``dac_ratio`` in ``signoff/dac.toml``; ``gain_mean``, ``gain_trim_span`` and the
       rest of ``signoff/ammvec.toml``; the note on the DAC's finger width
