| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| eight DC inputs after trim, offset and gain removed, typical corner | at most 1 |  | LSB |  |  |  | not measured |
| eight DC inputs after trim, offset and gain removed, every corner | at most 2 |  | LSB |  |  |  | not measured |
| model codes against transistor codes for the same eight inputs | at most 1 |  | LSB |  |  |  | not measured |
