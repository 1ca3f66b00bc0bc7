# Whole-macro tc points of the CI run on f0f536e (extracted core), the same on ec82b29: the column of
# each run as doc/results.md gave it then, before the tc bench took short runs.

### tc

| figure | tt | slow_cold_vdd_1.8 |
|---|---|---|
| vref_at_m40c_v | 0.999220 | 0.998025 |
| vref_at_m34c_v | 0.999385 | 0.998184 |
| vref_at_m21c_v | 0.999581 | 0.998501 |
| vref_at_m5c_v | 0.999908 | 0.998480 |
| vref_at_45c_v | 1.000786 | 0.999213 |
| vref_at_94c_v | 0.999888 | 0.997772 |
| vref_at_108c_v | 0.999533 | 0.996969 |
| vref_at_120c_v | 0.999271 | 0.996240 |
| vref_at_125c_v | 0.999137 | 0.995829 |
