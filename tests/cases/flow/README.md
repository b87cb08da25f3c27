# Flow report test inputs

Written by hand in the forms that OpenROAD's detailed router and OpenSTA's report_worst_slack
print, with figures chosen for the tests.

| file | content |
|---|---|
| detail_route_clean.log, route_drc_clean.rpt | a routing that ends with 0 violations and an empty DRC report |
| detail_route_two.log, route_drc_two.rpt | 7 violations after the first iteration, 2 left at the end, and their two records |
| detail_route_unfinished.log | a router log cut before detailed routing completed |
| route_drc_garbled.rpt | a DRC report that holds no violation records |
| sta_slow.rpt, sta_fast.rpt | setup 11.645 and 13.056 ns, hold 0.490 and 0.102 ns |
| sta_negative.rpt | setup -0.350 ns, hold 0.210 ns |
| sta_port_not_found.rpt | an SDC port that the session could not find |
| sta_unconstrained.rpt | no constrained path (OpenSTA's 1e+30) |
| sta_no_hold.rpt | setup only |
