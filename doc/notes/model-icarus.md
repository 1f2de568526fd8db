# model: constructs that Icarus does not take

Three constructs of the first model failed in Icarus 13 with -g2012:
- `cell` is a keyword of SystemVerilog configurations, so a function of that name does not parse. It is called `icell`.
- `$fscanf` with `%s` into a `string`, and a `case` on that string, stopped with an operand width error in vvp. The parameter names are read into a 128-bit vector, which a `case` on string literals compares as expected.
- `$value$plusargs` does not write into an element of an unpacked array. The testbench keeps each tone in its own variable.
