# flow: the first run stopped on an empty antenna report

**Failure.** The first `flow/flow.sh` run went through the whole stock flow (6_final.odb,
6_final.spef and 6_final.gds written) and then stopped with "the flow left no
.../drt_antennas.log". The file was there, but empty, and the script asked for a file that is not
empty. It would also have counted the router's violations from 5_route_drc.rpt, which was empty
too, while the numbered reports of the passes before (5_route_drc.rpt-5 to -25) each held one
Metal3 spacing violation between VDD and code_o[1].

**Cause.** check_antennas and the detailed router write their report files empty when nothing is
left to report, so an empty file cannot be told from a report that was cut short, and the
router's last count is not in any report file.

**Fix.** flow.sh reads detailedroute__route__drc_errors and
detailedroute__antenna__violating__nets from the route stage's metrics (5_2_route.json), and fails
when that file or either key is missing. Read again from the same build (`flow/flow.sh report`),
the run gave route_violations = 0. The router had carried the one Metal3 violation from its 4th
pass to its 28th and cleared it in the 31st, so it converged with little to spare.
