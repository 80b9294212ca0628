# A README with the two tables' markers, for tests/margins.test (results_table writes a copy of it).

## Results

<!-- results:begin -->
<!-- results:end -->

## Cost of the benches

<!-- cost:begin -->
<!-- cost:end -->
