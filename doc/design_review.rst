=======================
kitref2t review table
=======================

1. Findings and where they stand
================================

The plan was reviewed before design (D1 to D11, R2-1), the first circuit was
reviewed once it worked at typical (R3-1 to R3-6), and the bias change of
section 4 of ``doc/design-notes.md`` was reviewed before it landed (RV-1 to
RV-8). The table below gives each finding with its failing case, its
severity, the fix or the reason for none, the test or run that covers it and
its result now. Unless a row names another, the run is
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
     - VREF 0.226 to 0.233 V over the corners; TC after trim 8.6 to 22.8 ppm/C (limit 150)
   * - D2 picoamp zero-Vgs sources: start-up and PSRR
     - ss_cold, 0 C, start-up into 5 pF
     - high
     - shorter lvt M1 (L = 0.5), node loads cut, kr_cbias fed from the mirror, MZ at lvt L = 0.5, buffer pair 5/1; vcore's time constant printed and held by a row
     - startup.settle_ms, func.tau_vcore_ms
     - start-up held: 1.09 ms at ss_cold, 0 C; tau open: 0.475 ms at ss_cold, 0 C (``signoff/pending``)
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
     - held: 63.9 dB at ss_cold, 0 C with the well on s; the fault takes it to 39.5 dB and is caught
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
     - held: Vsd(MP1) 0.93 V and Vds(MN2) 7.6 Vt at ff_hot, 70 C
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
     - start-up held: 1.09 ms at ss_cold, 0 C after the fourth attempt (design notes section 5); tau open: 0.475 ms after four attempts, the least that any pair in the sizing tables allows; VREF overshoots by 18.6 to 27.2% at power-up after three attempts (pending: startup_overshoot)
   * - R3-2 PSRR at ss_cold has two paths
     - ss_cold, 0 C, 100 Hz: 43.6 dB
     - high
     - MBC removed with the mirror feed; kr_ibias's cascode at L = 2 and a two-unit mirror diode
     - psrr.psrr_100hz_db; ``make psrr-split``
     - held: 63.9 dB at ss_cold, 0 C; 74.2 dB at tt, 0 C; over 89 dB at 70 C
   * - R3-3 tubs unmodelled on picoamp nodes
     - M1's and MB1's deep n-wells about 130 and 190 fF
     - high
     - kit junction estimates in the schematic first; M1's tub on VREF; the drawn core's extraction carries its area, the top level its perimeter; MB1's tub removed
     - func.c_vcore_ff (extracted against schematic); crossings with estimates x0.5 and x2
     - held as modelled: C_vcore 187 fF extracted, 124 fF schematic core, at ss_cold, 0 C
   * - R3-4 restart by EN misses 2 ms and no row reads it
     - tt, 0 C: 3.64 ms
     - medium
     - project row enable_restart (func.restart_ms, 2 ms, every corner, 0 and 70 C)
     - func.restart_ms
     - open at ss_cold, 0 C only: 2.76 ms after five attempts; 1.14 ms at tt, 0 C
   * - R3-5 supply current grows 80 times from 0 to 70 C
     - tt, 70 C: 671 nA
     - low
     - current printed at 0 and 70 C at every corner; project stretch row at typical; trade-off written down
     - func.idd_na (rows supply_current_corners, supply_current_temp_stretch)
     - stretch missed: 567 nA at tt, 70 C; 4.4 nA to 1.02 uA over the corners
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
     - held: 58.8 dB then, 63.9 dB after the fourth start-up attempt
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
     - start-up row met (1.09 ms at ss_cold, 0 C); VREF still overshoots by 18.6 to 27.2% (pending: startup_overshoot)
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
     - TC after trim 13.2 to 26.0 ppm/C on the tt samples; the samples' one-sided untrimmed TC comes from per-finger mismatch in M2 (design notes section 3)
   * - RV-6 supply current grows by a mirror unit
     - tt, 27 C
     - low
     - none to the design
     - supply_current
     - 60.2 nA at tt, 27 C (limit 220)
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
