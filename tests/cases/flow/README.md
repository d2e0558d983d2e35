Inputs written for tests/test_flow_figures.py, in the formats of the tools' own files (the real ones,
from a run of flow/run.sh, are in tests/fixtures/flow/):
- `5_2_route_2.json`, `5_route_drc_2.rpt`: a detailed route that ends with two violations.
- `gt_sta_setup_violated.rpt`: a max report whose clocked group misses by 0.575 ns while the other groups
  are met.
