# kitref2t review table

The findings of the plan's design review (D1 to D11) and of a second review
of the plan (R2-1), each with the test or run that shows it and its result.
Runs are schematic (transistor netlists, no layout): `signoff run
signoff/kitref2t.toml` unless named otherwise; the func bench prints the
operating-point figures named below.

| Finding | Fix in the circuit | Shown by | Result |
|---|---|---|---|
| D1 zero-TC VREF too low | pair from the sizing tables: lvt 5/1 M1 over nfet_01v8 0.42/0.18 M2 (the plan's short lvt over a long nfet has no zero TC above 0.1 V); M1's body at its source | docs/tables/zero_tc_pairs.csv (`make tables`); func.vcore_v and trim rows | partly open: VREF 0.216 V at tt, 0.260 V at ss_cold, 0.172 V at ff_hot, under the 0.25 V target at tt and ff_hot; TC after trim 21.6 to 42.8 ppm/C at every corner (limit 150) |
| D2 picoamp zero-Vgs sources: start-up and PSRR | not fixed: the long lvt is what gives D1's zero TC; node loads cut (MC1 8 fingers, MC2 16, MB1 96) | startup.settle_ms at ss_cold | open: 4.63 ms at ss_cold 0 C, 2.02 ms at ff_hot 0 C, 1.59 ms at tt 0 C (limit 2); signoff/pending |
| D3 MB1 starves (body effect) | MB1's body at its source (vch); outer cascode MBC | func: vch_v, vds_mb1_vt, vds_m1_vt | held: vch 0.67 V at tt and ss_cold, 0.70 V at ff_hot; Vds(MB1) 9.7, 4.4, 16.9 Vt; Vds(M1) 11.7, 11.1, 12.4 Vt (tt, ss_cold, ff_hot), at least 0.26 V, over the 150 mV asked |
| D4 start-up measure blind to a dead or creeping start | final value from an .op; end value within 0.5% and inside the function window | tests/test_measure.py and tests/test_post_trim.py (flat-zero and late-creep waveforms) | held: both cases fail the measure, as they must |
| D5 input well couples the rail into vcore | MP1 and MP2 in their own n-well at their common source s | psrr.psrr_100hz_db | held for this path (vcore's ripple is set by vch, not the well); the row is met at tt and ff_hot and open at ss_cold (43.6 dB, through vcas and vch: docs/design-notes.md) |
| D6 trim switches cannot turn off | switches of the segment's own bin, one finger per 16 unit fingers | trim: vref_code0_v and vref_code15_v at ff_hot | partly shown: VREF 0.202 V at code 0 and 0.147 V at code 15 at ff_hot, monotonic over codes; the per-segment current print is not built (signoff/pending: segment_currents) |
| D7 planted PSRR fault may pass | estimated and run before landing | `make psrr-plain` (uncascoded core) and the faults check | held: uncascoded 17.7 dB at tt 0 C and 40.3 dB at tt 70 C (cascoded 58.4 and 100.7 dB); the fault gives 23.3 dB at tt 0 C and 52.6 to 53.4 dB over the tt mismatch samples, caught through spec:psrr_100hz_mismatch; its spec:psrr_100hz entry waits on that row at ss_cold (signoff/pending) |
| D8 a failed trim point picks a wrong code | every point echoed with code, temperature, supply and plot name; a repeated plot, a missing or repeated point, an unparsed line fail | tests/test_post_trim.py (missing, repeated point, repeated plot, garbled, wrong supply) | held: each case fails |
| D9 model fit from codes 0 and 15 alone | not built | model bench | not built (signoff/pending: model, model_agreement, model_fault) |
| D10 lvt input pair at ff_hot | pair is pfet_01v8 | func: vsd_mp1_v, vds_mn2_vt at ff_hot | held: Vsd(MP1) 0.97 V and Vds(MN2) 5.8 Vt at ff_hot; 0.77 V and 11.0 Vt at ss_cold |
| D11 M2 and MC2 share vcore | vcl from MB3 (MC2's 1/1 bin) at about 20 times MC2's current density | func: vds_m2_vt, vds_mc2_vt | partly held: Vds(M2) 3.0, 2.9, 3.1 Vt and Vds(MC2) 5.3, 8.1, 2.6 Vt at tt, ss_cold, ff_hot; at ff_hot vcore is 0.17 V, under the 0.24 V the fix asks, and MC2 has 2.6 Vt |
| R2-1 trim centred too high leaves too little range for positive TC | typical zero-TC code at the logarithmic centre, 5, the benches' default; range checked in each direction by the project's rows trim_untrimmed_end_tc (code 5 within +-75 ppm/C), trim_reach_up and trim_reach_down (each at least 150 ppm/C, twice that bound), each also over the ten tt mismatch samples | trim bench: tc_untrimmed_end_ppm_per_c, trim_reach_up_ppm_per_c, trim_reach_down_ppm_per_c | held (schematic, signoff run signoff/kitref2t.toml): the trim picks code 5 at tt and ff_hot and 4 at ss_cold; the end-to-end TC at code 5 lies between -62.8 and +26.9 ppm/C over the corners and samples; codes 0 to 4 add at least 315 ppm/C (ss_cold) and codes 6 to 15 take away at least 291 ppm/C (ss_cold), so each direction covers over four times the largest untrimmed TC |

R2-1 in short: the trim acts through ln(W2), so its steps shrink as the code
rises; a zero-TC code at 7 or 8 leaves codes 8 to 15 able to correct far less
positive TC than codes 0 to 7 correct negative TC, and a total range that
looks like twice the spread can still leave one direction short. The rule
kept: the typical zero-TC code sits at the logarithmic centre of the code
range (code 4 or 5), and the range from it covers twice the largest
untrimmed TC separately in each direction.
