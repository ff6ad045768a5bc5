# demo

## Results

<!-- BEGIN results: written by make datasheet (scripts/datasheet.py), edit doc/datasheet.in.md instead -->
an old table
<!-- END results -->

The rest stays.
