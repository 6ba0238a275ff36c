# Measurement test cases

The cases below are written for the measurement tests. Each has a known answer.

| File                      | Content                                                                 | Answer |
|---------------------------|-------------------------------------------------------------------------|--------|
| wave_good.txt             | two wrdata vectors, v and i, 0 to 2 ns in 0.1 ns steps                  | v crosses 0.9 V rising at 0.55 ns, falling at 1.45 ns; 1.8 V times i averages 5.49 mW |
| wave_garbled.txt          | wave_good.txt with one number spoilt                                    | must fail |
| wave_short_row.txt        | wave_good.txt with one value missing                                    | must fail |
| wave_time_backwards.txt   | wave_good.txt with two rows exchanged                                   | must fail |
| wave_empty.txt            | nothing                                                                 | must fail |
| extracted_small.spice     | a flat netlist with one device and five wiring capacitors               | wiring of osc 5.5 fF, n2 3.5 fF, n3 3.5 fF, vss 9.5 fF; spread of osc, n2 and n3 48 % |
| extracted_garbled.spice   | extracted_small.spice with one value spoilt                             | must fail |
| edges.json                | quadrupler edge offsets, loop phase errors per index, bands and targets, and a model and transistor step transient | as given in the file |
| model_params_tt.json      | loop model parameters at tt from the first loop's recorded figures, the rest at the architecture's nominal values; written by model_params_tt.py | as given in the file |
| noise_spectrum_good.txt   | a wrdata of onoise_spectrum and inoise_spectrum, six decades from 10 kHz | output density 4e-18 V²/Hz and input-referred 1e-18 V²/Hz at every point |
| noise_spectrum_garbled.txt | noise_spectrum_good.txt with one number spoilt                         | must fail |
| flow_sta_slow.log         | the flow's timing log of one routed run at ss_100C_1v60 (flow/sta.tcl) | setup 1.2317 ns, hold 0.4891 ns, derates 1.049999 and 0.950000 |
| flow_sta_negative.log     | flow_sta_slow.log with both slacks made negative                       | setup -0.8123 ns, hold -0.0412 ns |
| flow_sta_no_hold.log      | flow_sta_slow.log without its hold line                                 | must fail |
| flow_sta_garbled.log      | flow_sta_slow.log with the setup figure spoilt                          | must fail |
| flow_route_clean.log      | the detailed router's second pass of that run, from its log            | 0 violations |
| flow_route_three.log      | its first pass, cut after the fourth iteration and edited to end at 3 violations | 3 violations |
| flow_drc_three.rpt        | three entries in the detailed router's DRC report format               | 3 violations |
| flow_unrouted.log         | the output of flow/route.tcl with two nets listed as unrouted          | 2 unrouted of 4255 signal nets |
