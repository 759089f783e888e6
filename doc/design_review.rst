=======================
kitref2t review table
=======================

1. Findings and where they stand
================================

The plan was reviewed before design (D1 to D11, R2-1), the first circuit was
reviewed once it worked at typical (R3-1 to R3-6), and the bias change of
section 4 of ``doc/design-notes.md`` was reviewed before it landed (RV-1 to
RV-8). The drawn reference was reviewed with probe runs (R4-1 to R4-5), the
plan of the ADC output and the turn-on work was reviewed before design (R5-1
to R5-5), and the ADC buffer and the trim keepers were reviewed by reading
and probe runs before they landed (RA-1 to RA-8); that review read the ADC
buffer as it stood before the fixes of RA-1 to RA-3 (the ramp capacitor to
VSS, the turn-on helper, the fast leg of the ramp and the hold of the ramp
node while EN is low) and the keepers as single fingers before they were
drawn as two, and those fixes were not reviewed again. Of the review of
the ADC output as built (R6), the table carries R6-1 and R6-5 in one row;
R6-2 to R6-4 are not in it yet. The table below
gives each finding with its failing case, its severity, the fix or the
reason for none, the test or run that covers it and its result now. Unless a row names another, the run is
``signoff run signoff/kitref2t.toml`` with kr_core extracted and the other
blocks as schematic transistors.

.. list-table::
   :header-rows: 1
   :widths: 14 20 7 24 17 18

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Result now
   * - D1 zero-TC VREF too low for the headroom
     - every corner, with long nfet_01v8 and lvt pairs: VREF of 20 to 35 mV
     - high
     - pair chosen from the sizing tables: lvt 5/0.5 M1 over nfet_01v8 1/0.18 M2, M1's body at its source in an isolated p-well; the 0.25 V target is not reached by any pair in the tables
     - ``make tables``; func.vcore_v, trim rows
     - VREF 0.226 to 0.233 V over the corners; TC after trim 6.2 to 23.2 ppm/C (limit 150)
   * - D2 picoamp zero-Vgs sources: start-up and PSRR
     - ss_cold, 0 C, start-up into 5 pF
     - high
     - shorter lvt M1 (L = 0.5), node loads cut, kr_cbias fed from the mirror, MZ at lvt L = 0.5, buffer pair 5/1; vcore's time constant printed and held by a row
     - startup.settle_ms, func.tau_vcore_ms
     - start-up held: 1.65 ms at ss_cold, 0 C, worst of codes 0, 5 and 15; tau out of reach: 0.477 ms at ss_cold, 0 C (``signoff/pending``)
   * - D3 the bias stack starves through MB1's body effect
     - tt and ss_cold, MB1's source at vch
     - high
     - MB1's body at its source first; MB1 then removed with the mirror feed (RV-2)
     - func: vch_v, vds_m1_vt, vds_mc1_vt
     - held: Vds(M1) at least 11.8 Vt and Vds(MC1) at least 9.75 Vt at every corner, 0 and 70 C
   * - D4 start-up measure blind to a dead or creeping start
     - a flat 0 V output and a 25 ms creep both passed
     - medium
     - final value from an .op of the same circuit; end value within 0.5% and inside the function window
     - ``tests/test_measure.py``, ``tests/test_post_trim.py``
     - held: both waveforms fail the measure
   * - D5 the buffer's input well couples the rail into vcore
     - psrr_100hz at tt and ss_cold with the pair's n-well on VDD
     - high
     - MP1 and MP2 in their own n-well on their common source
     - psrr.psrr_100hz_db; planted fault ``buf_nwell_on_vdd``
     - held: 63.7 dB at ss_cold, 0 C with the well on s; the fault fails the row and is caught in the sign-off run's faults check
   * - D6 trim switches cannot turn their segments off
     - ff_hot, code 0
     - medium
     - switches of the segment's bin, one finger per unit; shared diffusion in the M2 units
     - trim.seg_off_pct_max (row trim_segment_off)
     - held: 0.262% at ff_hot (limit 0.5%)
   * - D7 planted PSRR fault may pass
     - long-L M1 makes the uncascoded core pass
     - medium
     - each fault's figure estimated and run before it lands; the fault moved to the buffer's n-well when kr_core went extracted
     - faults check; ``make psrr-plain``
     - held: ``buf_nwell_on_vdd`` fails spec:psrr_100hz and ``tub_on_vdd_mismatch`` its mismatch row; ``buf_nwell_on_vdd_mismatch`` no longer fails the mismatch row (62.4 dB) and is a listed miss in ``signoff/pending``
   * - D8 a failed trim point picks a wrong code
     - a repeated or missing point in the 16 x 2 search
     - medium
     - every point printed with code, temperature and supply; a missing, repeated or garbled point fails the bench
     - ``tests/test_post_trim.py``
     - held: each case fails
   * - D9 the model cannot be fitted from codes 0 and 15 alone
     - model_agreement at codes 1 to 14
     - medium
     - r from the netlist widths, one effective n fitted at codes 0 and 15, model checked at codes 4 to 11
     - model.err_mv (row model_agreement); ``tests/test_model.py``; fault ``trim_bits_swapped``
     - held: 0.060 mV at tt (limit 2 mV); the swapped bits give 14.1 mV
   * - D10 an lvt input pair breaks the buffer at ff_hot
     - ff_hot, Vsd(MP1) near zero
     - medium
     - pair is pfet_01v8
     - func: vsd_mp1_v, vds_mn2_vt
     - held: Vsd(MP1) 0.60 V and Vds(MN2) 7.6 Vt at ff_hot, 70 C (func printed Vsg(MP1), 0.93 V, until R4-5)
   * - D11 M2 and MC2 share vcore
     - ff_hot, 70 C, both near 2 Vt with a low vcore
     - medium
     - vcl splits vcore about evenly (MB3 16 fingers of MC2's bin)
     - func: vds_m2_vt, vds_mc2_vt
     - partly held: 3.39 and 4.19 Vt at ff_hot, 70 C, 3.57 and 6.28 Vt at ss_cold, 0 C; vcore of 0.226 V cannot give both 4 Vt at 70 C
   * - R2-1 trim centred too high
     - ln(W2) steps shrink with the code, so one direction runs short
     - medium
     - zero-TC code at 5; the project's rows bound code 5's TC to +-75 ppm/C and ask 150 ppm/C of reach each way
     - trim rows at every corner and on the tt samples
     - reach met (at least 307.4 up and 340.7 down over the corners, 294.8 up on the samples); the +-75 bound is missed at ss_cold (+156.8) and ff_hot (-133.0) and on 8 of 10 samples after five and four attempts on M2's bin; ``signoff/pending``
   * - R3-1 start-up set by vcore's own time constant
     - ss_cold, 0 C: 4.63 ms, tau 1.17 ms
     - high
     - tau_vcore printed from an admittance run and held by a row; pair chosen again; mirror-fed kr_cbias
     - startup.settle_ms, func.tau_vcore_ms
     - start-up held: 1.65 ms at ss_cold, 0 C with the ADC output and the trim keepers (design notes section 5); tau out of reach: 0.477 ms after four attempts, the least that any pair in the sizing tables allows; VREF overshoots by 18.2 to 27.3% at power-up after three attempts (pending: startup_overshoot)
   * - R3-2 PSRR at ss_cold has two paths
     - ss_cold, 0 C, 100 Hz: 43.6 dB
     - high
     - MBC removed with the mirror feed; kr_ibias's cascode at L = 2 and a two-unit mirror diode
     - psrr.psrr_100hz_db; ``make psrr-split``
     - held: 63.7 dB at ss_cold, 0 C; 74.3 dB at tt, 0 C; over 89 dB at 70 C
   * - R3-3 tubs unmodelled on picoamp nodes
     - M1's and MB1's deep n-wells about 130 and 190 fF
     - high
     - kit junction estimates in the schematic first; M1's tub on VREF; the drawn core's extraction carries its area, the top level its perimeter; MB1's tub removed
     - func.c_vcore_ff (extracted against schematic); crossings with estimates x0.5 and x2
     - held as modelled: C_vcore 188 fF extracted, 124 fF schematic core, at ss_cold, 0 C
   * - R3-4 restart by EN misses 2 ms and no row reads it
     - tt, 0 C: 3.64 ms
     - medium
     - project row enable_restart (func.restart_ms, 2 ms, every corner, 0 and 70 C)
     - func.restart_ms
     - open at ss_cold, 0 C only: 3.23 ms (code 15) with the ADC output on, after five attempts; 1.47 ms at tt, 0 C
   * - R3-5 supply current grows 80 times from 0 to 70 C
     - tt, 70 C: 671 nA
     - low
     - current printed at 0 and 70 C at every corner; project stretch row at typical; trade-off written down
     - func.idd_na (rows supply_current_corners, supply_current_temp_stretch)
     - stretch missed: 1020 nA at tt, 70 C with both outputs on; 8.8 nA to 1.77 uA over the corners
   * - R3-6 core pair most process-sensitive in the table
     - zero-TC VREF 0.137 to 0.322 V over process
     - medium
     - pair chosen again (lvt 5/0.5 over 1/0.18)
     - ``doc/tables/zero_tc_pairs.csv``, function_corners
     - held: VREF 0.226 to 0.233 V over the corners; the zero-TC ratio moves more (untrimmed TC, R2-1)
   * - RV-1 PSRR at ss_cold still missed after the mirror feed
     - ss_cold, 0 C: 48.6 dB, vch at -36 dB
     - high
     - kr_ibias's native cascode L = 1 to 2 and a two-unit mirror diode, so vbp follows the rail
     - psrr; ``make psrr-split``
     - held: 58.8 dB then, 63.7 dB now
   * - RV-2 kr_cbias is no longer a 2-T stack
     - every corner, against the specification's block list
     - high for release
     - the 2-T stack could not settle at ss_cold (design notes section 4); the deviation is listed
     - ``signoff/pending`` (cbias_2t_stack)
     - open
   * - RV-3 vch, vcl and VREF overshoot at power-up
     - ss_cold, 0 C: VREF peaks 44% high, then 7% low
     - medium
     - not fixed: both slow modes found (design notes section 5); three attempts on the overshoot
     - startup
     - start-up row met (1.65 ms at ss_cold, 0 C); VREF still overshoots by 18.2 to 27.3% (pending: startup_overshoot)
   * - RV-4 vch and vcl no longer track the core over process
     - Vds(M2) 2.27 Vt at ss, 0 C against 3.72 Vt at ff, 0 C
     - medium
     - MB3 at 16 fingers; the comment states the spread
     - func: vds_m2_vt, vds_mc2_vt at every corner and crossing
     - Vds(M2) 2.87 to 4.15 Vt over corners and crossings, Vds(MC2) at least 3.81 Vt
   * - RV-5 mismatch of vcl and Vds(M2)
     - ss_cold samples
     - low
     - none: sigma about 5 mV with 16 and 32 fingers, and the trim removes the linear part
     - trim rows on the samples
     - TC after trim 10.8 to 23.1 ppm/C on the tt samples; the samples' one-sided untrimmed TC comes from per-finger mismatch in M2 (design notes section 3)
   * - RV-6 supply current grows by a mirror unit
     - tt, 27 C
     - low
     - none to the design
     - supply_current
     - 118.7 nA at tt, 27 C with both outputs on (limit 220)
   * - RV-7 off state and zero-current states
     - EN low, power-up
     - low
     - none: kr_cbias has no loop, and vbp at VDD stops MFB
     - func.off_na, func.vref_off_v
     - held: VREF under 1 uV with EN low at every corner
   * - RV-8 comments, pending list and notes stale
     - the sign-off run
     - low
     - comments, ``signoff/pending`` and the design notes rewritten to the present circuit
     - ``signoff run`` ends OPEN, not FAIL
     - held
   * - R4-1 start-up misses 2 ms at trim codes 0 to 2
     - ss_cold, 0 C, code 0: 2.64 ms (codes 1 and 2: 2.52 and 2.27 ms); the benches drove code 5 alone
     - high
     - the startup and func benches run codes 0, 5 and 15 and print each and the worst; the trim keepers charge the off trim buses from VREF, which took code 0 to within the row; vcore's landing itself is left to a start-up aid on the circuit with both outputs
     - startup.settle_ms and func.restart_ms at every corner, both ends, codes 0, 5 and 15
     - start-up held at every code: 1.65 ms at ss_cold, 0 C (code 15; codes 0 and 5: 1.49 and 1.56 ms); the restart stays open at 3.23 ms (``signoff/pending``)
   * - R4-2 a code change takes 12.6 ms, and the procedure gives no wait
     - ss, 1.8 V, 0 C, code 13 to 5
     - medium
     - the procedure waits 12.6 ms after each code change (datasheet, section 11); a transient bench stepping the codes with that wait belongs with the turn-on work
     - none yet
     - open: the wait has not been run again since the trim keepers were added
   * - R4-3 MZ is most of the IP's area
     - MZ 12000 um^2 of gate against a drawn core of 2608 um^2
     - medium
     - not yet done: MZ's width is weighed with the bias path of the stretch PSRR work, and the IP's area is a figure of the drawn IP
     - none yet
     - open
   * - R4-4 the crossings left the trim bench out
     - ss, 1.95 V, 70 C: trim_segment_off 0.84%
     - medium
     - ``make crossings`` runs the trim bench; the off bus's leakage is the cause, not the switch (a 1/0.5 switch gave 1.79%, a stack 0.80%); junction keepers feed the off buses, drawn as two fingers so they extract as drawn
     - ``make crossings``; trim.seg_off_pct_max
     - held: 0.116% at ss_cold over the corners and 0.186% at ss, 1.95 V, 70 C (``make crossings``); the row holds for keeper leakage of 0.52 to 2.06 times the model (RA-5)
   * - R4-5 func.vsd_mp1_v printed Vsg(MP1)
     - every corner: s - vcore in place of s - a
     - low
     - func prints s - a; D10's result corrected
     - func.vsd_mp1_v
     - held: Vsd(MP1) 0.59 to 0.63 V at every corner, 0 and 70 C
   * - R5-1 a clean cascode-gate path alone fails start-up at code 5
     - ss_cold, 0 C, code 5 with ideal bias ramps: 2.18 ms
     - high
     - not yet done: a start-up aid on vcore is the target of the turn-on work, on the circuit with both outputs
     - none yet
     - open
   * - R5-2 a second buffer on vcore kicks VREF
     - EN_ADC rising at ss_cold, 0 C: vcore moved about 13%
     - high
     - kr_bufadc takes VREF as its input; EN_ADC switches its tail in the tail's source through a ramped switch, with a keep-alive unit past the switch
     - adc.vref_kick_mv at every corner, both ends and the samples
     - held at code 5 with 5 pF on VREF_ADC and 1 us EN_ADC edges: VREF moves at most 0.96 mV (ff_hot, 70 C, EN_ADC rising), 0.79 mV on the tt samples; at code 0, and with 2 pF on VREF_ADC, the rising edge moves VREF by more than 1 mV and the row fails (R6-1, ``signoff/pending``)
   * - R5-3 the same 5T cell cannot supply an ADC's sampling charge
     - ss_cold, 0 C, 1 pF sampled on 5 pF: 38 mV drop, 1.4 ms to settle
     - medium
     - the ADC's load stated (5 pF reservoir, 0.5 pF sampled at 1 kS/s by kit switches) and kr_bufadc sized for it at ss_cold, 0 C: ten tail units and a 12/4 pair
     - adc.adc_err_mv at every corner and both ends
     - held: 0.090 mV at ss_cold, 0 C
   * - R5-4 the turn-on would be tuned before the circuit it serves
     - a second tail on vbp changes vbp's load and the mirror's current
     - medium
     - the ADC output landed first; the turn-on work follows on the circuit with both outputs
     - startup and func with EN_ADC high
     - the ADC output has landed; the start-up and restart figures are taken with EN_ADC high, and the turn-on work has not started
   * - R5-5 the cascode-gate path alone does not reach 75 dB
     - ss_cold, 0 C, 100 Hz: 66.0 dB with an ideal cascode on MFB
     - low
     - not yet done: the stretch work treats MFB's output conductance and vbp's lag together
     - psrr_100hz_stretch
     - open: 63.7 dB at ss_cold, 0 C (stretch row)
   * - R6-1, R6-5 EN_ADC cases outside the benches fail project rows
     - code 0, or 2 pF on VREF_ADC: VREF moves over 1 mV; power-up, EN_ADC low: VREF_ADC rises with VREF
     - high
     - none yet; stated as failing
     - none yet
     - open (``signoff/pending``)
   * - RA-1 the ADC buffer's start-up misses 2 ms
     - ss_cold, 0 C, a 10/20 tail switch whose gate followed VDD up at power-up: 3.19 ms
     - high
     - the ramp capacitor moved from the switch's gate to an nfet to VSS, and the switch cut to 2/4
     - startup.settle_adc_ms, row adc_startup
     - held: 1.77 ms at ss_cold, 0 C, code 15
   * - RA-2 EN low then high with EN_ADC low turns the ADC buffer on
     - ss_cold, 0 C: the ramp node floats low while EN is low, and VREF_ADC rose to 0.241 V for about 7 ms after EN rose
     - medium
     - the ramp node is held at VDD while EN is low; the func bench cycles EN on a copy whose EN_ADC is low
     - func.vref_adc_en_cycle_v, row adc_en_cycle_level
     - held: VREF_ADC at most 34.3 mV after the EN cycle (ff_hot, 70 C), 14.8 mV at ss_cold, 0 C
   * - RA-3 turning on by EN_ADC with VDD up takes over 2 ms, and no row reads it
     - ss_cold, 0 C: 3.86 ms (5.29 ms in the cell as first built)
     - medium
     - a row of 2 ms; a turn-on helper unit that feeds the tail while EN_ADC is high, and a fast first leg on the ramp down to the switch's threshold
     - adc.en_adc_on_ms, row adc_enable_on
     - held: 1.77 ms at ss_cold, 0 C; VREF's move at the rising edge rose to 0.96 mV at ff_hot, 70 C (limit 1 mV)
   * - RA-4 the restart by EN got slower with the ADC buffer
     - ss_cold, 0 C, code 15: 2.87 ms without kr_bufadc, 3.20 ms with it
     - medium
     - none here: a probe run shows the cause is the ADC tail's gate load on vbp (vbp settles in 0.52 ms against 0.22 ms); the row was already open and is left to the start-up aid of the turn-on work
     - func.restart_ms, row enable_restart
     - open: 3.23 ms at ss_cold, 0 C (``signoff/pending``)
   * - RA-5 the trim keepers rest on a ratio of junction leakages that the kit does not spread
     - ss, 1.95 V, 70 C: the first keepers met trim_segment_off only from 0.63 to 2.3 times their modelled leakage, and extracted at 1.5 to 1.9 times their drawn junction
     - medium
     - keepers drawn as two fingers with their drains on the bus, so they extract as drawn, and sized for about 80% of the bus's loss at 70 C; the range that holds the row is stated in the datasheet
     - trim.seg_off_pct_max at the corners and crossings; a probe with the keepers' junctions scaled
     - held at the kit's models: 0.116% over the corners, 0.186% at the crossing; the leakage ratio itself has no process spread in the kit and is stated as a limit of the verification
   * - RA-6 size reasons that were not true
     - kr_core: the p+ junction's growth with temperature; kr_bufadc: the tail's unit count with the keep-alive
     - low
     - both comments corrected from runs
     - reading of ``blocks/kr_core.spice`` and ``blocks/kr_bufadc.spice``
     - held
   * - RA-7 documents and model without the ADC output
     - the datasheet had no VREF_ADC or EN_ADC pin, and the model had the top cell's old pins
     - medium
     - the model gains VREF_ADC (VREF's law plus a fitted offset) under a row of its own; the README and datasheet carry the pins, modes and figures
     - model.err_adc_mv, row model_agreement_adc
     - held: 0.202 mV at tt (0.198 and 0.194 mV at ss_cold and ff_hot)
   * - RA-8 the offset row reads the tt samples only
     - a nominal offset at ff_hot or ss_cold would pass
     - low
     - a row bounds VREF_ADC - VREF to +-5 mV at every corner and both ends
     - adc.vref_adc_offset_mv, row adc_offset
     - held: +1.05 to +1.51 mV over the corners and both ends
