# Model sweep

Written by model/sweep.py (`make sweep`) at commit db571ae. The parameters of each corner come from a run of the model bench (`signoff sim signoff/tavref.toml model --corner tt,ss_cold,ff_hot --out build/sweep`), and every figure below is from Icarus runs of model/tavref_model_sweep.sv on those parameters, that is, from the model and not from the transistors. The model's agreement with the transistors at the trimmed code is the model bench's err_mv.

The specification's limits applied here: V_REF after trim at 27 C within 1.188 to 1.212 V, drift after trim at most 120 ppm/C (box, -40 to 85 C), wake settling at most 10 us and supply-ramp settling at most 10 us. The trimmed code is the model bench's own search at 27 C; the limits hold it at every supply here.

## Corners

| corner | trimmed code | V_REF at 27 C, V | err_mv | decision margin, mV | wake delay, us | wake time constant, us |
|---|---|---|---|---|---|---|
| tt | 8 | 1.1991 | 0.453 | 3.15 | 3.447 | 0.410 |
| ss_cold | 9 | 1.2036 | 0.498 | 1.54 | 4.053 | 0.427 |
| ff_hot | 7 | 1.1977 | 0.412 | 1.88 | 2.863 | 0.379 |

## Trimmed code over temperature and supply

| corner | code | VDDA, V | V_REF at 27 C, V | lowest, V | highest, V | drift, ppm/C | within limits |
|---|---|---|---|---|---|---|---|
| tt | 8 | 1.7 | 1.1990 | 1.1918 | 1.1990 | 48.6 | yes |
| tt | 8 | 1.8 | 1.1991 | 1.1919 | 1.1992 | 48.6 | yes |
| tt | 8 | 1.9 | 1.1992 | 1.1920 | 1.1993 | 48.6 | yes |
| ss_cold | 9 | 1.7 | 1.2036 | 1.1956 | 1.2036 | 53.1 | yes |
| ss_cold | 9 | 1.8 | 1.2037 | 1.1957 | 1.2037 | 53.1 | yes |
| ss_cold | 9 | 1.9 | 1.2039 | 1.1959 | 1.2039 | 53.1 | yes |
| ff_hot | 7 | 1.7 | 1.1974 | 1.1903 | 1.1975 | 47.9 | yes |
| ff_hot | 7 | 1.8 | 1.1975 | 1.1905 | 1.1976 | 47.9 | yes |
| ff_hot | 7 | 1.9 | 1.1977 | 1.1906 | 1.1978 | 47.9 | yes |

## Every code at 1.8 V

V_REF at 27 C and the drift each code would have if the trim chose it; the supply columns give V_REF at 27 C at 1.7 and 1.9 V.

| code | tt 27 C, V | tt drift, ppm/C | tt 1.7 / 1.9 V | ss_cold 27 C, V | ss_cold drift, ppm/C | ss_cold 1.7 / 1.9 V | ff_hot 27 C, V | ff_hot drift, ppm/C | ff_hot 1.7 / 1.9 V |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.1258 | 233.2 | 1.1257 / 1.1260 | 1.1223 | 249.3 | 1.1221 / 1.1224 | 1.1323 | 209.0 | 1.1321 / 1.1324 |
| 1 | 1.1350 | 202.7 | 1.1349 / 1.1351 | 1.1313 | 218.9 | 1.1312 / 1.1314 | 1.1416 | 178.3 | 1.1414 / 1.1417 |
| 2 | 1.1442 | 173.1 | 1.1440 / 1.1443 | 1.1404 | 189.1 | 1.1402 / 1.1405 | 1.1509 | 149.9 | 1.1508 / 1.1510 |
| 3 | 1.1533 | 146.2 | 1.1532 / 1.1534 | 1.1494 | 161.4 | 1.1493 / 1.1495 | 1.1602 | 124.3 | 1.1601 / 1.1604 |
| 4 | 1.1625 | 121.8 | 1.1623 / 1.1626 | 1.1585 | 136.3 | 1.1583 / 1.1586 | 1.1696 | 101.4 | 1.1694 / 1.1697 |
| 5 | 1.1716 | 100.0 | 1.1715 / 1.1718 | 1.1675 | 113.6 | 1.1674 / 1.1677 | 1.1789 | 81.1 | 1.1787 / 1.1790 |
| 6 | 1.1808 | 80.5 | 1.1807 / 1.1809 | 1.1766 | 93.3 | 1.1764 / 1.1767 | 1.1882 | 63.3 | 1.1881 / 1.1883 |
| 7 | 1.1899 | 63.4 | 1.1898 / 1.1901 | 1.1856 | 75.2 | 1.1855 / 1.1858 | 1.1975 (trimmed) | 47.9 | 1.1974 / 1.1977 |
| 8 | 1.1991 (trimmed) | 48.6 | 1.1990 / 1.1992 | 1.1947 | 59.3 | 1.1945 / 1.1948 | 1.2069 | 58.1 | 1.2067 / 1.2070 |
| 9 | 1.2083 | 60.8 | 1.2081 / 1.2084 | 1.2037 (trimmed) | 53.1 | 1.2036 / 1.2039 | 1.2162 | 74.3 | 1.2160 / 1.2163 |
| 10 | 1.2174 | 76.7 | 1.2173 / 1.2176 | 1.2128 | 67.7 | 1.2126 / 1.2129 | 1.2255 | 92.2 | 1.2254 / 1.2257 |
| 11 | 1.2266 | 94.1 | 1.2264 / 1.2267 | 1.2218 | 83.9 | 1.2217 / 1.2220 | 1.2348 | 111.7 | 1.2347 / 1.2350 |
| 12 | 1.2357 | 113.1 | 1.2356 / 1.2359 | 1.2309 | 101.4 | 1.2307 / 1.2310 | 1.2442 | 132.9 | 1.2440 / 1.2443 |
| 13 | 1.2449 | 133.6 | 1.2448 / 1.2450 | 1.2399 | 120.4 | 1.2398 / 1.2401 | 1.2535 | 155.5 | 1.2533 / 1.2536 |
| 14 | 1.2540 | 155.3 | 1.2539 / 1.2542 | 1.2490 | 140.7 | 1.2488 / 1.2491 | 1.2628 | 179.5 | 1.2627 / 1.2630 |
| 15 | 1.2632 | 178.5 | 1.2631 / 1.2633 | 1.2580 | 162.2 | 1.2579 / 1.2582 | 1.2721 | 204.2 | 1.2720 / 1.2723 |

## Wake against EN's off time

Code 8, 1.8 V, 27 C: EN falls for the time given, then rises; V_REF within 1% of its settled value after EN rises.

| off, us | tt, us | ss_cold, us | ff_hot, us |
|---|---|---|---|
| 0.1 | 5.34 | 6.02 | 4.62 |
| 0.3 | 5.34 | 6.02 | 4.62 |
| 1 | 5.34 | 6.02 | 4.62 |
| 3 | 5.34 | 6.02 | 4.62 |
| 10 | 5.34 | 6.02 | 4.62 |
| 30 | 5.34 | 6.02 | 4.62 |
| 100 | 5.34 | 6.02 | 4.62 |

## EN against a supply ramp

VDDA ramps from 0 to 1.8 V; EN rises at the share of the ramp given (0 with the ramp's start, 2 one ramp time after its end). Settling is counted from VDDA's crossing of 1.7 V and from EN's rise; the limit holds the later of the two, which is the smaller figure.

| ramp, us | EN at | tt: after 1.7 V / after EN, us | ss_cold: after 1.7 V / after EN, us | ff_hot: after 1.7 V / after EN, us |
|---|---|---|---|---|
| 1 | 0 | 5.06 / 6.00 | 5.75 / 6.69 | 4.34 / 5.28 |
| 1 | 0.5 | 5.07 / 5.51 | 5.76 / 6.20 | 4.35 / 4.79 |
| 1 | 0.9 | 5.30 / 5.34 | 5.98 / 6.02 | 4.57 / 4.61 |
| 1 | 1 | 5.40 / 5.34 | 6.09 / 6.03 | 4.68 / 4.62 |
| 1 | 2 | 6.40 / 5.34 | 7.08 / 6.02 | 5.67 / 4.61 |
| 1000 | 0 | 0.00 / 944.44 | 0.00 / 944.44 | 0.00 / 944.44 |
| 1000 | 0.5 | 0.00 / 444.44 | 0.00 / 444.44 | 0.00 / 444.44 |
| 1000 | 0.9 | 0.00 / 44.44 | 0.00 / 44.44 | 0.00 / 44.44 |
| 1000 | 1 | 60.90 / 5.34 | 61.59 / 6.03 | 60.18 / 4.62 |
| 1000 | 2 | 1060.90 / 5.34 | 1061.58 / 6.02 | 1060.17 / 4.61 |

## What the model leaves out

- Power-down holds V_REF at 0 at once, and every rise of EN restarts the whole wake delay, so the model's wake does not depend on the off time. The transistors' wake after a short off time was not simulated.
- The start-up's reach, 1.2 V of VDDA, is the plan's budget and not a fitted figure; on a supply ramp the model starts its wake delay there. The transistors' ramp bench was not fitted.
- V_d and the tap step are fitted at -40, 27 and 85 C only, and the offset, VPTAT and line terms likewise; the drift of codes other than the trimmed one was not compared with the transistors.

## Outside the specification's limits

- none
