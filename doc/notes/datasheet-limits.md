# datasheet table: limits lost their digits

The first results table from scripts/datasheet.tcl printed the edge row's limits as 3.8 to 4.2 MHz, where the configuration gives 3.80 to 4.20. The limit was chosen with `expr {[dict exists $spec min] ? [dict get $spec min] : ""}`, and Tcl's expr returns a number that it reads from a command's result as a new value with its own string, so the digits as written were lost.

The limits are now taken with a plain `if` on the dictionary, which keeps the string from the configuration, and datasheet-2.1 checks the printed limits of a two-sided row, a one-sided row each way, a percentage and a stretch row.
