# Flow report cases

Short excerpts in the format that flow/report.tcl and the detailed router write, made up for the parser's tests. The numbers are not from a run.

| File | Contents |
|---|---|
| good_slow.rpt | a complete report of the slow corner |
| missing_section.rpt | the hold section's heading is damaged |
| unparsed_number.rpt | the setup slack is not a number |
| cut_short.rpt | the report stops before its end line |
| route_good.log | a routing log that ends with no violation and a clean antenna check |
| route_unfinished.log | a routing log that never completes |
| route_unparsed.log | a routing log whose last count is not a number |
