<!-- lane_table.md: a small record for the datasheet's tests -->
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| differential eye height at the slicer inputs (transistors) | at least 80 | 197.5 | mV | ss | 197.5 | 212 | met |
| slicer offset after trim, worst of 2 seeds | at most 12 | 0.9 | mV | tt sample 2 | 0.5 | 0.9 | met |
| delay line range | at least 500 | 1285 | ps | tt | 1285 | 1285 | met |
| peak-distortion eye height (model) | at least 40 | 139.5 | mV | ss | 139.5 | 139.5 | met |
| worst setup slack (OpenROAD) | at least 0 |  | ns |  |  |  | pending |
