Lock edges of a made-up divider.

| Code | Corner | End | ILFD low by (%) | ILFD high by (%) | Margin (%) |
|---|---|---|---|---|---|
| 0 | nokit | low | 2.57 | 1.83 | 1.83 |
| 8 | tt | high | 2.85 | 2.69 | 2.69 |
| 15 | slow | low | >3.27 | 3.52 | 3.27 |

Text after the table.
