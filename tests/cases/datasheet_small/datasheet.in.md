# demo datasheet

Figures from the @RUN@.

<!-- datasheet: corners -->

<!-- datasheet: summary -->

<!-- datasheet: results -->

<!-- datasheet: stretch -->

<!-- datasheet: open -->

<!-- datasheet: parts -->

<!-- datasheet: rows -->

<!-- datasheet: sources -->
| bench | rows | from |
|---|---|---|
| bench_a | | schematic |
| bench_c | spread | extracted, mismatch |
| bench_c | | extracted |
| flow | | layout |
| bench_b | | schematic |
