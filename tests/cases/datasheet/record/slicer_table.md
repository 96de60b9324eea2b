<!-- slicer_table.md: a small record for the datasheet's tests -->
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| clk to q for a 5 mV input | at most 450 | 435.1 | ps | ss | 230.39 | 435.1 | met |
