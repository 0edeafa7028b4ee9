# Test cases

The band tables are generated. Each is the `tuning.csv` of one osc bench run (schematic with estimated wire loads),
copied here by `make band-tables`, which also prints the budget of the temperature hop from the two slow tables.

| File | Run |
|---|---|
| band_table_slow.csv | `signoff sim signoff/tokla.toml osc --corner slow` (125 C) |
| band_table_slow_hot.csv | the same run as band_table_slow.csv |
| band_table_slow_cold.csv | `signoff sim signoff/tokla.toml osc --corner slow --at temp=-40` |
| band_table_tt.csv | `signoff sim signoff/tokla.toml osc --corner tt` |
| band_table_fast.csv | `signoff sim signoff/tokla.toml osc --corner fast` (-40 C) |

Each band has five rows: vctrl at 0.45 V, vmid - 50 mV, vmid, vmid + 50 mV and 1.25 V, with vmid = 0.47 vdd.
The other files are written by hand for the unit tests.
