# logic: the reset test counted unknowns on outputs that were known

**Seen.** The first run of the logic bench (benches/logic/logic_tb.sv, Icarus 13.0) printed
reset_unknowns = 1624 and 312 failures. Each listed sample showed every output known, for
example `code 10100101 code_out 00000000 done 0` in reset.

**Cause.** In Icarus 13.0, `$isunknown` of a concatenation such as `{code, code_out, done}`
returns the right answer at its first use in a condition and true at every later one, though
`$display` of the same call prints 0. The call on a single vector is right every time. A
four-line module with known values shows it: the second `!$isunknown({a, b, d})` is false.

**Fix.** The bench tests the reduction of the outputs, `(^{code, code_out, done}) === 1'bx`,
which reads x for any x or z bit, in two small functions. The bench first checks that this
test sees the unknown outputs before the first reset, so a test that never fires would be a
listed miss.
