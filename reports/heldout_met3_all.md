# ciwirefit report

Written by `ciwirefit report` on 2026-12-21 23:37 UTC from the build in build/ at commit cd1e35a on vm (4 usable of 8 cores). Layers met3, corners tt, ss, ff. The Y-fit histograms as pictures are build/yfit_*.png, which are not committed.

reports/heldout_all.md is the report of a run over the whole held-out set (`signoff run signoff/ciwirefit.toml -D heldout=all`).

## Fits

### met3 at tt

Y-fit error over frequency, |Y_model / Y_line − 1| at each of the 201 points, counted in bins (the fit with the layer's pins):

| line | block | < 0.01% | 0.01% to 0.1% | 0.1% to 0.3% | 0.3% to 1% | 1% to 3% | 3% to 10% | ≥ 10% | worst |
|---|---|---|---|---|---|---|---|---|---|
| met3_l100_w0p3 | Y1 | 22 | 179 | 0 | 0 | 0 | 0 | 0 | 0.0928% |
| met3_l100_w0p3 | Y2 | 43 | 158 | 0 | 0 | 0 | 0 | 0 | 0.0464% |
| met3_l100_w3 | Y1 | 171 | 30 | 0 | 0 | 0 | 0 | 0 | 0.0117% |
| met3_l100_w3 | Y2 | 201 | 0 | 0 | 0 | 0 | 0 | 0 | 0.00586% |
| met3_l100_w5 | Y1 | 201 | 0 | 0 | 0 | 0 | 0 | 0 | 0.00839% |
| met3_l100_w5 | Y2 | 201 | 0 | 0 | 0 | 0 | 0 | 0 | 0.00419% |
| met3_l100_w10 | Y1 | 201 | 0 | 0 | 0 | 0 | 0 | 0 | 0.00591% |
| met3_l100_w10 | Y2 | 201 | 0 | 0 | 0 | 0 | 0 | 0 | 0.00296% |
| met3_l100_w20 | Y1 | 201 | 0 | 0 | 0 | 0 | 0 | 0 | 0.00468% |
| met3_l100_w20 | Y2 | 201 | 0 | 0 | 0 | 0 | 0 | 0 | 0.00234% |
| met3_l200_w0p3 | Y1 | 5 | 49 | 108 | 39 | 0 | 0 | 0 | 0.372% |
| met3_l200_w0p3 | Y2 | 11 | 97 | 93 | 0 | 0 | 0 | 0 | 0.186% |
| met3_l200_w3 | Y1 | 42 | 159 | 0 | 0 | 0 | 0 | 0 | 0.0473% |
| met3_l200_w3 | Y2 | 85 | 116 | 0 | 0 | 0 | 0 | 0 | 0.0237% |
| met3_l200_w5 | Y1 | 59 | 142 | 0 | 0 | 0 | 0 | 0 | 0.0341% |
| met3_l200_w5 | Y2 | 118 | 83 | 0 | 0 | 0 | 0 | 0 | 0.017% |
| met3_l200_w10 | Y1 | 83 | 118 | 0 | 0 | 0 | 0 | 0 | 0.0241% |
| met3_l200_w10 | Y2 | 166 | 35 | 0 | 0 | 0 | 0 | 0 | 0.0121% |
| met3_l200_w20 | Y1 | 104 | 97 | 0 | 0 | 0 | 0 | 0 | 0.0192% |
| met3_l200_w20 | Y2 | 201 | 0 | 0 | 0 | 0 | 0 | 0 | 0.00961% |
| met3_l400_w0p3 | Y1 | 1 | 13 | 26 | 95 | 66 | 0 | 0 | 1.49% |
| met3_l400_w0p3 | Y2 | 3 | 24 | 54 | 120 | 0 | 0 | 0 | 0.744% |
| met3_l400_w3 | Y1 | 11 | 94 | 96 | 0 | 0 | 0 | 0 | 0.19% |
| met3_l400_w3 | Y2 | 21 | 180 | 0 | 0 | 0 | 0 | 0 | 0.0952% |
| met3_l400_w5 | Y1 | 15 | 131 | 55 | 0 | 0 | 0 | 0 | 0.137% |
| met3_l400_w5 | Y2 | 29 | 172 | 0 | 0 | 0 | 0 | 0 | 0.0686% |
| met3_l400_w10 | Y1 | 21 | 180 | 0 | 0 | 0 | 0 | 0 | 0.0976% |
| met3_l400_w10 | Y2 | 41 | 160 | 0 | 0 | 0 | 0 | 0 | 0.0488% |
| met3_l400_w20 | Y1 | 26 | 175 | 0 | 0 | 0 | 0 | 0 | 0.0778% |
| met3_l400_w20 | Y2 | 52 | 149 | 0 | 0 | 0 | 0 | 0 | 0.0389% |
| met3_l800_w0p3 | Y1 | 0 | 2 | 8 | 24 | 67 | 100 | 0 | 5.95% |
| met3_l800_w0p3 | Y2 | 0 | 6 | 14 | 47 | 134 | 0 | 0 | 2.98% |
| met3_l800_w3 | Y1 | 3 | 23 | 53 | 122 | 0 | 0 | 0 | 0.763% |
| met3_l800_w3 | Y2 | 5 | 48 | 105 | 43 | 0 | 0 | 0 | 0.382% |
| met3_l800_w5 | Y1 | 4 | 32 | 73 | 92 | 0 | 0 | 0 | 0.551% |
| met3_l800_w5 | Y2 | 7 | 66 | 128 | 0 | 0 | 0 | 0 | 0.275% |
| met3_l800_w10 | Y1 | 5 | 46 | 102 | 48 | 0 | 0 | 0 | 0.392% |
| met3_l800_w10 | Y2 | 10 | 92 | 99 | 0 | 0 | 0 | 0 | 0.196% |
| met3_l800_w20 | Y1 | 6 | 58 | 128 | 9 | 0 | 0 | 0 | 0.313% |
| met3_l800_w20 | Y2 | 13 | 115 | 73 | 0 | 0 | 0 | 0 | 0.157% |

Pins, decided over all 20 training lines (resolution floor 0.001 per decade): pinned Ls, Lsk, Rsub; no effect Rsk, Csub; free Rs, Cox.

| line | series singular values | shunt singular values | resolution (free fit) | R²C/48 (pH) | R/12 (Ω) | ωRC at 25 GHz |
|---|---|---|---|---|---|---|
| met3_l100_w0p3 | 2.3 0.00088 5.8e-11 3.3e-11 | 2.3 0.00062 3e-08 | Ls 0.00056 Lsk 0.00068 Rsub 0.00062 | 0.0491 | 1.38 | 0.0223 |
| met3_l100_w3 | 2.3 0.00011 4.3e-11 7.7e-12 | 2.3 7.9e-06 9.4e-08 | Ls 7e-05 Lsk 8.6e-05 Rsub 3.5e-06 | 0.000573 | 0.128 | 0.00281 |
| met3_l100_w5 | 2.3 8.4e-05 4.8e-11 2.4e-15 | 2.3 5.6e-05 2.5e-10 | Ls 3.6e-05 Lsk 7.5e-05 Rsub 5.6e-05 | 0.000245 | 0.0765 | 0.00202 |
| met3_l100_w10 | 2.3 6.7e-05 8.3e-11 4.4e-11 | 2.3 3.9e-05 1.3e-10 | Ls 1.3e-05 Lsk 6.6e-05 Rsub 3.9e-05 | 8.63e-05 | 0.0382 | 0.00142 |
| met3_l100_w20 | 2.3 4.4e-05 5e-11 2.4e-11 | 2.3 3.1e-05 8.9e-11 | Ls 2.8e-05 Lsk 3.4e-05 Rsub 3.1e-05 | 3.41e-05 | 0.0191 | 0.00112 |
| met3_l200_w0p3 | 2.3 0.0046 1.4e-09 4.3e-11 | 2.3 0.0025 4.8e-07 | Ls 0.00033 Lsk 0.0046 Rsub 0.0025 | 0.394 | 2.77 | 0.0893 |
| met3_l200_w3 | 2.3 0.00046 9.3e-11 5e-11 | 2.3 0.00032 7.8e-09 | Ls 0.00039 Lsk 0.00024 Rsub 0.00032 | 0.00463 | 0.256 | 0.0114 |
| met3_l200_w5 | 2.3 0.00045 2.6e-07 3.3e-11 | 2.3 0.00023 4.1e-09 | Ls 0.00045 Lsk 1.2e-07 Rsub 0.00023 | 0.00199 | 0.153 | 0.00818 |
| met3_l200_w10 | 2.3 0.0003 6.2e-11 4.2e-11 | 2.3 0.00016 2e-09 | Ls 2.1e-05 Lsk 0.0003 Rsub 0.00016 | 0.000705 | 0.0763 | 0.0058 |
| met3_l200_w20 | 2.3 0.00025 4.3e-11 7.8e-12 | 2.3 0.00013 1.3e-09 | Ls 9.2e-06 Lsk 0.00025 Rsub 0.00013 | 0.00028 | 0.0381 | 0.00462 |
| met3_l400_w0p3 | 2.3 0.02 5.1e-11 0 | 2.3 0.0099 7.7e-06 | Ls 0.02 Lsk 3.6e-05 Rsub 0.0099 | 3.15 | 5.54 | 0.358 |
| met3_l400_w3 | 2.3 0.0025 4.5e-11 0 | 2.3 0.0013 1.3e-07 | Ls 0.0025 Lsk 8.5e-07 Rsub 0.0013 | 0.0373 | 0.512 | 0.0457 |
| met3_l400_w5 | 2.3 0.0018 4.9e-11 4.5e-11 | 2.3 0.00091 6.6e-08 | Ls 1.6e-05 Lsk 0.0018 Rsub 0.00091 | 0.0161 | 0.306 | 0.033 |
| met3_l400_w10 | 2.3 0.00097 4.4e-11 1.7e-11 | 2.3 0.00065 3.3e-08 | Ls 0.00043 Lsk 0.00087 Rsub 0.00065 | 0.0057 | 0.153 | 0.0234 |
| met3_l400_w20 | 2.3 0.001 4.5e-11 1.7e-11 | 2.3 0.00052 2.1e-08 | Ls 2.2e-05 Lsk 0.001 Rsub 0.00052 | 0.00227 | 0.0762 | 0.0187 |
| met3_l800_w0p3 | 2.3 0.079 4.5e-11 0 | 2.3 0.04 0.00012 | Ls 0.079 Lsk 3.2e-08 Rsub 0.04 | 25.2 | 11.1 | 1.43 |
| met3_l800_w3 | 2.3 0.009 1.1e-10 4.7e-11 | 2.3 0.0051 2e-06 | Ls 7.2e-10 Lsk 1e-10 Rsub 0.0051 | 0.299 | 1.02 | 0.183 |
| met3_l800_w5 | 2.3 0.0052 3.6e-10 5.3e-11 | 2.3 0.0037 1.1e-06 | Ls 3.9e-10 Lsk 4.4e-10 Rsub 0.0037 | 0.129 | 0.612 | 0.132 |
| met3_l800_w10 | 2.3 0.0049 1.8e-10 4.9e-11 | 2.3 0.0026 5.4e-07 | Ls 0.00032 Lsk 0.0049 Rsub 0.0026 | 0.0458 | 0.305 | 0.0942 |
| met3_l800_w20 | 2.3 0.0041 4.7e-11 7.8e-12 | 2.3 0.0021 3.4e-07 | Ls 0.0041 Lsk 2.9e-05 Rsub 0.0021 | 0.0183 | 0.152 | 0.0753 |

Form-fit error over the training lines:

| element | form | rms | worst | worst line |
|---|---|---|---|---|
| Rs | a + b*l + c/W + d/W**2 + e*l/(W + h) + f*l/W**2 + g*l/W**3 | 0.0158% | 0.0611% | met3_l800_w0p3 |
| Cox | a + b*l + c*W + d*W**2 + e*l*W | 0.00626% | 0.0223% | met3_l800_w0p3 |
| end correction, each end | a + b*W | 0.246% | 0.865% | met3_l800_w0p3 |

Capacitance of each built line at tt: the de-embedded line (test structure less open, the Y-fit's input), the bare line drawn alone (the timing and DC reference), their difference beside 4 W f with Magic's met3 fringe f = 40.99 aF/um of style ngspice() from the kit's technology file, and the model's total with its end correction:

| line | set | de-embedded (fF) | bare line (fF) | bare less de-embedded (fF) | 4 W f (fF) | model (fF) | model against bare (%) |
|---|---|---|---|---|---|---|---|
| met3_l100_w0p3 | training | 8.5448 | 8.5937 | 0.0489 | 0.0492 | 8.5942 | +0.006 |
| met3_l100_w3 | training | 11.6628 | 12.1549 | 0.4921 | 0.4919 | 12.1552 | +0.003 |
| met3_l100_w5 | training | 13.9728 | 14.7929 | 0.8201 | 0.8198 | 14.7930 | +0.001 |
| met3_l100_w10 | training | 19.7478 | 21.3878 | 1.6400 | 1.6396 | 21.3878 | +0.000 |
| met3_l100_w20 | training | 31.2988 | 34.5776 | 3.2788 | 3.2792 | 34.5783 | +0.002 |
| met3_l200_w0p3 | training | 17.1138 | 17.1628 | 0.0490 | 0.0492 | 17.1619 | -0.006 |
| met3_l200_w3 | training | 23.5718 | 24.0639 | 0.4921 | 0.4919 | 24.0632 | -0.003 |
| met3_l200_w5 | training | 28.3558 | 29.1759 | 0.8201 | 0.8198 | 29.1753 | -0.002 |
| met3_l200_w10 | training | 40.3158 | 41.9558 | 1.6400 | 1.6396 | 41.9559 | +0.000 |
| met3_l200_w20 | training | 64.2368 | 67.5156 | 3.2788 | 3.2792 | 67.5179 | +0.003 |
| met3_l400_w0p3 | training | 34.2518 | 34.3010 | 0.0492 | 0.0492 | 34.2972 | -0.011 |
| met3_l400_w3 | training | 47.3898 | 47.8819 | 0.4921 | 0.4919 | 47.8792 | -0.006 |
| met3_l400_w5 | training | 57.1218 | 57.9419 | 0.8201 | 0.8198 | 57.9399 | -0.003 |
| met3_l400_w10 | training | 81.4518 | 83.0918 | 1.6400 | 1.6396 | 83.0921 | +0.000 |
| met3_l400_w20 | training | 130.1128 | 133.3920 | 3.2792 | 3.2792 | 133.3973 | +0.004 |
| met3_l800_w0p3 | training | 68.5278 | 68.5774 | 0.0496 | 0.0492 | 68.5678 | -0.014 |
| met3_l800_w3 | training | 95.0258 | 95.5179 | 0.4921 | 0.4919 | 95.5111 | -0.007 |
| met3_l800_w5 | training | 114.6538 | 115.4740 | 0.8202 | 0.8198 | 115.4691 | -0.004 |
| met3_l800_w10 | training | 163.7238 | 165.3640 | 1.6402 | 1.6396 | 165.3645 | +0.000 |
| met3_l800_w20 | training | 261.8648 | 265.1440 | 3.2792 | 3.2792 | 265.1560 | +0.005 |
| met3_l150_w0p5 | held-out | 13.1838 | 13.2657 | 0.0819 | 0.0820 | 13.2655 | -0.001 |
| met3_l150_w2 | held-out | 15.8438 | 16.1720 | 0.3282 | 0.3279 | 16.1717 | -0.002 |
| met3_l150_w4 | held-out | 19.3908 | 20.0469 | 0.6561 | 0.6558 | 20.0467 | -0.001 |
| met3_l150_w7 | held-out | 24.7118 | 25.8594 | 1.1476 | 1.1477 | 25.8592 | -0.001 |
| met3_l150_w15 | held-out | 38.8998 | 41.3592 | 2.4594 | 2.4594 | 41.3598 | +0.002 |
| met3_l300_w0p5 | held-out | 26.4088 | 26.4905 | 0.0817 | 0.0820 | 26.4881 | -0.009 |
| met3_l300_w2 | held-out | 31.8518 | 32.1800 | 0.3282 | 0.3279 | 32.1780 | -0.006 |
| met3_l300_w4 | held-out | 39.1098 | 39.7659 | 0.6561 | 0.6558 | 39.7644 | -0.004 |
| met3_l300_w7 | held-out | 49.9968 | 51.1449 | 1.1481 | 1.1477 | 51.1442 | -0.001 |
| met3_l300_w15 | held-out | 79.0288 | 81.4887 | 2.4599 | 2.4594 | 81.4907 | +0.002 |
| met3_l600_w0p5 | held-out | 52.8578 | 52.9400 | 0.0822 | 0.0820 | 52.9334 | -0.012 |
| met3_l600_w2 | held-out | 63.8678 | 64.1960 | 0.3282 | 0.3279 | 64.1904 | -0.009 |
| met3_l600_w4 | held-out | 78.5478 | 79.2039 | 0.6561 | 0.6558 | 79.1998 | -0.005 |
| met3_l600_w7 | held-out | 100.5678 | 101.7160 | 1.1482 | 1.1477 | 101.7140 | -0.002 |
| met3_l600_w15 | held-out | 159.2878 | 161.7480 | 2.4602 | 2.4594 | 161.7523 | +0.003 |
| met3_l700_w0p5 | held-out | 61.6748 | 61.7565 | 0.0817 | 0.0820 | 61.7485 | -0.013 |
| met3_l700_w2 | held-out | 74.5398 | 74.8680 | 0.3282 | 0.3279 | 74.8613 | -0.009 |
| met3_l700_w4 | held-out | 91.6938 | 92.3499 | 0.6561 | 0.6558 | 92.3450 | -0.005 |
| met3_l700_w7 | held-out | 117.4248 | 118.5730 | 1.1482 | 1.1477 | 118.5706 | -0.002 |
| met3_l700_w15 | held-out | 186.0408 | 188.5010 | 2.4602 | 2.4594 | 188.5062 | +0.003 |

### met3 at ss

Y-fit error over frequency, |Y_model / Y_line − 1| at each of the 201 points, counted in bins (the fit with the layer's pins):

| line | block | < 0.01% | 0.01% to 0.1% | 0.1% to 0.3% | 0.3% to 1% | 1% to 3% | 3% to 10% | ≥ 10% | worst |
|---|---|---|---|---|---|---|---|---|---|
| met3_l100_w0p3 | Y1 | 10 | 88 | 103 | 0 | 0 | 0 | 0 | 0.204% |
| met3_l100_w0p3 | Y2 | 20 | 176 | 5 | 0 | 0 | 0 | 0 | 0.102% |
| met3_l100_w3 | Y1 | 96 | 105 | 0 | 0 | 0 | 0 | 0 | 0.0209% |
| met3_l100_w3 | Y2 | 192 | 9 | 0 | 0 | 0 | 0 | 0 | 0.0104% |
| met3_l100_w5 | Y1 | 133 | 68 | 0 | 0 | 0 | 0 | 0 | 0.0151% |
| met3_l100_w5 | Y2 | 201 | 0 | 0 | 0 | 0 | 0 | 0 | 0.00754% |
| met3_l100_w10 | Y1 | 185 | 16 | 0 | 0 | 0 | 0 | 0 | 0.0108% |
| met3_l100_w10 | Y2 | 201 | 0 | 0 | 0 | 0 | 0 | 0 | 0.00541% |
| met3_l100_w20 | Y1 | 201 | 0 | 0 | 0 | 0 | 0 | 0 | 0.00871% |
| met3_l100_w20 | Y2 | 201 | 0 | 0 | 0 | 0 | 0 | 0 | 0.00436% |
| met3_l200_w0p3 | Y1 | 3 | 22 | 49 | 127 | 0 | 0 | 0 | 0.818% |
| met3_l200_w0p3 | Y2 | 5 | 44 | 98 | 54 | 0 | 0 | 0 | 0.409% |
| met3_l200_w3 | Y1 | 24 | 177 | 0 | 0 | 0 | 0 | 0 | 0.0844% |
| met3_l200_w3 | Y2 | 48 | 153 | 0 | 0 | 0 | 0 | 0 | 0.0422% |
| met3_l200_w5 | Y1 | 33 | 168 | 0 | 0 | 0 | 0 | 0 | 0.0612% |
| met3_l200_w5 | Y2 | 66 | 135 | 0 | 0 | 0 | 0 | 0 | 0.0306% |
| met3_l200_w10 | Y1 | 46 | 155 | 0 | 0 | 0 | 0 | 0 | 0.0441% |
| met3_l200_w10 | Y2 | 91 | 110 | 0 | 0 | 0 | 0 | 0 | 0.022% |
| met3_l200_w20 | Y1 | 56 | 145 | 0 | 0 | 0 | 0 | 0 | 0.0357% |
| met3_l200_w20 | Y2 | 112 | 89 | 0 | 0 | 0 | 0 | 0 | 0.0178% |
| met3_l400_w0p3 | Y1 | 0 | 6 | 12 | 43 | 123 | 17 | 0 | 3.28% |
| met3_l400_w0p3 | Y2 | 0 | 12 | 25 | 85 | 79 | 0 | 0 | 1.64% |
| met3_l400_w3 | Y1 | 6 | 53 | 118 | 24 | 0 | 0 | 0 | 0.339% |
| met3_l400_w3 | Y2 | 12 | 106 | 83 | 0 | 0 | 0 | 0 | 0.17% |
| met3_l400_w5 | Y1 | 8 | 73 | 120 | 0 | 0 | 0 | 0 | 0.246% |
| met3_l400_w5 | Y2 | 16 | 147 | 38 | 0 | 0 | 0 | 0 | 0.123% |
| met3_l400_w10 | Y1 | 11 | 102 | 88 | 0 | 0 | 0 | 0 | 0.178% |
| met3_l400_w10 | Y2 | 23 | 178 | 0 | 0 | 0 | 0 | 0 | 0.089% |
| met3_l400_w20 | Y1 | 14 | 125 | 62 | 0 | 0 | 0 | 0 | 0.144% |
| met3_l400_w20 | Y2 | 28 | 173 | 0 | 0 | 0 | 0 | 0 | 0.0722% |
| met3_l800_w0p3 | Y1 | 0 | 0 | 0 | 14 | 32 | 107 | 48 | 13.1% |
| met3_l800_w0p3 | Y2 | 0 | 0 | 8 | 22 | 62 | 109 | 0 | 6.54% |
| met3_l800_w3 | Y1 | 1 | 14 | 29 | 103 | 54 | 0 | 0 | 1.36% |
| met3_l800_w3 | Y2 | 3 | 27 | 58 | 113 | 0 | 0 | 0 | 0.68% |
| met3_l800_w5 | Y1 | 2 | 18 | 41 | 140 | 0 | 0 | 0 | 0.989% |
| met3_l800_w5 | Y2 | 4 | 37 | 81 | 79 | 0 | 0 | 0 | 0.494% |
| met3_l800_w10 | Y1 | 3 | 25 | 56 | 117 | 0 | 0 | 0 | 0.715% |
| met3_l800_w10 | Y2 | 6 | 50 | 112 | 33 | 0 | 0 | 0 | 0.358% |
| met3_l800_w20 | Y1 | 4 | 31 | 69 | 97 | 0 | 0 | 0 | 0.581% |
| met3_l800_w20 | Y2 | 7 | 62 | 132 | 0 | 0 | 0 | 0 | 0.29% |

Pins, decided over all 20 training lines (resolution floor 0.001 per decade): pinned Ls, Lsk, Rsub; no effect Rsk, Csub; free Rs, Cox.

| line | series singular values | shunt singular values | resolution (free fit) | R²C/48 (pH) | R/12 (Ω) | ωRC at 25 GHz |
|---|---|---|---|---|---|---|
| met3_l100_w0p3 | 2.3 0.0027 4.5e-11 7.8e-12 | 2.3 0.0014 1.5e-07 | Ls 0.0027 Lsk 1.4e-06 Rsub 0.0014 | 0.205 | 2.62 | 0.0491 |
| met3_l100_w3 | 2.3 0.00026 1.6e-09 4.3e-11 | 2.3 0.00014 1.5e-09 | Ls 1.9e-05 Lsk 0.00026 Rsub 0.00014 | 0.00151 | 0.189 | 0.00502 |
| met3_l100_w5 | 2.3 0.00018 7.7e-11 4.1e-11 | 2.3 0.0001 7.9e-10 | Ls 0.00017 Lsk 2.8e-05 Rsub 0.0001 | 0.000646 | 0.112 | 0.00362 |
| met3_l100_w10 | 2.3 0.00012 4.5e-11 3.5e-15 | 2.3 7.2e-05 4.1e-10 | Ls 2.4e-05 Lsk 0.00012 Rsub 7.2e-05 | 0.00023 | 0.0555 | 0.0026 |
| met3_l100_w20 | 2.3 9.2e-05 3.5e-10 5.2e-11 | 2.3 5.8e-05 2.7e-10 | Ls 8.7e-05 Lsk 2.9e-05 Rsub 5.8e-05 | 9.21e-05 | 0.0276 | 0.00209 |
| met3_l200_w0p3 | 2.3 0.011 4.8e-11 0 | 2.3 0.0055 2.3e-06 | Ls 0.011 Lsk 4e-06 Rsub 0.0055 | 1.64 | 5.24 | 0.197 |
| met3_l200_w3 | 2.3 0.001 4.4e-11 2.9e-15 | 2.3 0.00056 2.5e-08 | Ls 0.001 Lsk 8.9e-05 Rsub 0.00056 | 0.0122 | 0.378 | 0.0203 |
| met3_l200_w5 | 2.3 0.00077 4.7e-11 7.8e-12 | 2.3 0.00041 1.3e-08 | Ls 0.00076 Lsk 5e-05 Rsub 0.00041 | 0.00524 | 0.224 | 0.0147 |
| met3_l200_w10 | 2.3 0.00056 4.5e-11 3.2e-11 | 2.3 0.00029 6.8e-09 | Ls 2.3e-05 Lsk 0.00056 Rsub 0.00029 | 0.00187 | 0.111 | 0.0106 |
| met3_l200_w20 | 2.3 0.00045 4.8e-11 8.3e-15 | 2.3 0.00024 4.5e-09 | Ls 2.6e-05 Lsk 0.00045 Rsub 0.00024 | 0.000754 | 0.0553 | 0.00857 |
| met3_l400_w0p3 | 2.3 0.044 4.3e-11 0 | 2.3 0.022 3.7e-05 | Ls 0.044 Lsk 3.8e-08 Rsub 0.022 | 13.1 | 10.5 | 0.787 |
| met3_l400_w3 | 2.3 0.0045 4.2e-11 7.6e-12 | 2.3 0.0023 4e-07 | Ls 0.0045 Lsk 4.6e-07 Rsub 0.0023 | 0.0981 | 0.756 | 0.0815 |
| met3_l400_w5 | 2.3 0.0033 4.8e-09 5.7e-11 | 2.3 0.0016 2.1e-07 | Ls 0.0033 Lsk 2.7e-06 Rsub 0.0016 | 0.0422 | 0.448 | 0.0592 |
| met3_l400_w10 | 2.3 0.0024 4.4e-11 0 | 2.3 0.0012 1.1e-07 | Ls 0.0024 Lsk 5.1e-06 Rsub 0.0012 | 0.0151 | 0.222 | 0.0428 |
| met3_l400_w20 | 2.3 0.0019 4.4e-11 0 | 2.3 0.00096 7.3e-08 | Ls 0.0019 Lsk 5.1e-05 Rsub 0.00096 | 0.0061 | 0.111 | 0.0347 |
| met3_l800_w0p3 | 2.3 0.17 5.2e-11 0 | 2.3 0.087 0.0006 | Ls 0.17 Lsk 1.7e-08 Rsub 0.087 | 106 | 21 | 3.16 |
| met3_l800_w3 | 2.3 0.018 4.9e-11 0 | 2.3 0.0091 6.5e-06 | Ls 0.018 Lsk 2.4e-06 Rsub 0.0091 | 0.787 | 1.51 | 0.327 |
| met3_l800_w5 | 2.3 0.013 3.5e-09 5.9e-11 | 2.3 0.0066 3.4e-06 | Ls 0.00018 Lsk 0.013 Rsub 0.0066 | 0.339 | 0.897 | 0.237 |
| met3_l800_w10 | 2.3 0.0095 4.4e-11 0 | 2.3 0.0048 1.8e-06 | Ls 0.0095 Lsk 8e-07 Rsub 0.0048 | 0.121 | 0.444 | 0.172 |
| met3_l800_w20 | 2.3 0.0076 8.7e-11 4.1e-11 | 2.2 0.00039 2e-06 | Ls 0.0076 Lsk 8.9e-05 Rsub 0.00017 | 0.0491 | 0.221 | 0.139 |

Form-fit error over the training lines:

| element | form | rms | worst | worst line |
|---|---|---|---|---|
| Rs | a + b*l + c/W + d/W**2 + e*l/(W + h) + f*l/W**2 + g*l/W**3 | 0.0765% | 0.296% | met3_l800_w0p3 |
| Cox | a + b*l + c*W + d*W**2 + e*l*W | 0.0297% | 0.105% | met3_l800_w0p3 |
| end correction, each end | a + b*W | 0.0231% | 0.0391% | met3_l100_w0p3 |

Capacitance of each built line at ss: the de-embedded line (test structure less open, the Y-fit's input), the bare line drawn alone (the timing and DC reference), their difference beside 4 W f with Magic's met3 fringe f = 47.38 aF/um of style ngspice(hrhc) from the kit's technology file, and the model's total with its end correction:

| line | set | de-embedded (fF) | bare line (fF) | bare less de-embedded (fF) | 4 W f (fF) | model (fF) | model against bare (%) |
|---|---|---|---|---|---|---|---|
| met3_l100_w0p3 | training | 9.9366 | 9.9934 | 0.0568 | 0.0569 | 9.9950 | +0.015 |
| met3_l100_w3 | training | 14.0816 | 14.6503 | 0.5687 | 0.5686 | 14.6520 | +0.011 |
| met3_l100_w5 | training | 17.1526 | 18.0998 | 0.9472 | 0.9476 | 18.1014 | +0.009 |
| met3_l100_w10 | training | 24.8286 | 26.7236 | 1.8950 | 1.8952 | 26.7242 | +0.002 |
| met3_l100_w20 | training | 40.1806 | 43.9712 | 3.7906 | 3.7904 | 43.9666 | -0.010 |
| met3_l200_w0p3 | training | 19.9016 | 19.9584 | 0.0568 | 0.0569 | 19.9520 | -0.032 |
| met3_l200_w3 | training | 28.4476 | 29.0163 | 0.5687 | 0.5686 | 29.0124 | -0.013 |
| met3_l200_w5 | training | 34.7786 | 35.7258 | 0.9472 | 0.9476 | 35.7237 | -0.006 |
| met3_l200_w10 | training | 50.6046 | 52.4996 | 1.8950 | 1.8952 | 52.5010 | +0.003 |
| met3_l200_w20 | training | 82.2566 | 86.0472 | 3.7906 | 3.7904 | 86.0524 | +0.006 |
| met3_l400_w0p3 | training | 39.8316 | 39.8884 | 0.0568 | 0.0569 | 39.8661 | -0.056 |
| met3_l400_w3 | training | 57.1796 | 57.7483 | 0.5687 | 0.5686 | 57.7334 | -0.026 |
| met3_l400_w5 | training | 70.0306 | 70.9778 | 0.9472 | 0.9476 | 70.9683 | -0.013 |
| met3_l400_w10 | training | 102.1566 | 104.0520 | 1.8954 | 1.8952 | 104.0546 | +0.002 |
| met3_l400_w20 | training | 166.4086 | 170.1990 | 3.7904 | 3.7904 | 170.2240 | +0.015 |
| met3_l800_w0p3 | training | 79.6916 | 79.7484 | 0.0568 | 0.0569 | 79.6943 | -0.068 |
| met3_l800_w3 | training | 114.6436 | 115.2120 | 0.5684 | 0.5686 | 115.1754 | -0.032 |
| met3_l800_w5 | training | 140.5346 | 141.4820 | 0.9474 | 0.9476 | 141.4574 | -0.017 |
| met3_l800_w10 | training | 205.2606 | 207.1560 | 1.8954 | 1.8952 | 207.1618 | +0.003 |
| met3_l800_w20 | training | 334.7126 | 338.5030 | 3.7904 | 3.7904 | 338.5673 | +0.019 |
| met3_l150_w0p5 | held-out | 15.3896 | 15.4839 | 0.0943 | 0.0948 | 15.4815 | -0.015 |
| met3_l150_w2 | held-out | 18.9146 | 19.2935 | 0.3789 | 0.3790 | 19.2920 | -0.008 |
| met3_l150_w4 | held-out | 23.6146 | 24.3730 | 0.7584 | 0.7581 | 24.3724 | -0.002 |
| met3_l150_w7 | held-out | 30.6656 | 31.9923 | 1.3267 | 1.3266 | 31.9927 | +0.001 |
| met3_l150_w15 | held-out | 49.4676 | 52.3104 | 2.8428 | 2.8428 | 52.3116 | +0.002 |
| met3_l300_w0p5 | held-out | 30.8256 | 30.9204 | 0.0948 | 0.0948 | 30.9064 | -0.045 |
| met3_l300_w2 | held-out | 38.0186 | 38.3975 | 0.3789 | 0.3790 | 38.3863 | -0.029 |
| met3_l300_w4 | held-out | 47.6086 | 48.3670 | 0.7584 | 0.7581 | 48.3595 | -0.016 |
| met3_l300_w7 | held-out | 61.9946 | 63.3213 | 1.3267 | 1.3266 | 63.3188 | -0.004 |
| met3_l300_w15 | held-out | 100.3566 | 103.1990 | 2.8424 | 2.8428 | 103.2086 | +0.009 |
| met3_l600_w0p5 | held-out | 61.6986 | 61.7934 | 0.0948 | 0.0948 | 61.7561 | -0.060 |
| met3_l600_w2 | held-out | 76.2266 | 76.6055 | 0.3789 | 0.3790 | 76.5751 | -0.040 |
| met3_l600_w4 | held-out | 95.5966 | 96.3550 | 0.7584 | 0.7581 | 96.3336 | -0.022 |
| met3_l600_w7 | held-out | 124.6526 | 125.9790 | 1.3264 | 1.3266 | 125.9711 | -0.006 |
| met3_l600_w15 | held-out | 202.1346 | 204.9770 | 2.8424 | 2.8428 | 205.0025 | +0.012 |
| met3_l700_w0p5 | held-out | 71.9896 | 72.0844 | 0.0948 | 0.0948 | 72.0393 | -0.063 |
| met3_l700_w2 | held-out | 88.9626 | 89.3415 | 0.3789 | 0.3790 | 89.3047 | -0.041 |
| met3_l700_w4 | held-out | 111.5926 | 112.3510 | 0.7584 | 0.7581 | 112.3250 | -0.023 |
| met3_l700_w7 | held-out | 145.5386 | 146.8650 | 1.3264 | 1.3266 | 146.8552 | -0.007 |
| met3_l700_w15 | held-out | 236.0606 | 238.9030 | 2.8424 | 2.8428 | 238.9338 | +0.013 |

### met3 at ff

Y-fit error over frequency, |Y_model / Y_line − 1| at each of the 201 points, counted in bins (the fit with the layer's pins):

| line | block | < 0.01% | 0.01% to 0.1% | 0.1% to 0.3% | 0.3% to 1% | 1% to 3% | 3% to 10% | ≥ 10% | worst |
|---|---|---|---|---|---|---|---|---|---|
| met3_l100_w0p3 | Y1 | 47 | 154 | 0 | 0 | 0 | 0 | 0 | 0.0431% |
| met3_l100_w0p3 | Y2 | 93 | 108 | 0 | 0 | 0 | 0 | 0 | 0.0216% |
| met3_l100_w3 | Y1 | 201 | 0 | 0 | 0 | 0 | 0 | 0 | 0.00647% |
| met3_l100_w3 | Y2 | 201 | 0 | 0 | 0 | 0 | 0 | 0 | 0.00323% |
| met3_l100_w5 | Y1 | 201 | 0 | 0 | 0 | 0 | 0 | 0 | 0.00464% |
| met3_l100_w5 | Y2 | 201 | 0 | 0 | 0 | 0 | 0 | 0 | 0.00232% |
| met3_l100_w10 | Y1 | 201 | 0 | 0 | 0 | 0 | 0 | 0 | 0.00325% |
| met3_l100_w10 | Y2 | 201 | 0 | 0 | 0 | 0 | 0 | 0 | 0.00163% |
| met3_l100_w20 | Y1 | 201 | 0 | 0 | 0 | 0 | 0 | 0 | 0.00255% |
| met3_l100_w20 | Y2 | 201 | 0 | 0 | 0 | 0 | 0 | 0 | 0.00128% |
| met3_l200_w0p3 | Y1 | 12 | 104 | 85 | 0 | 0 | 0 | 0 | 0.173% |
| met3_l200_w0p3 | Y2 | 23 | 178 | 0 | 0 | 0 | 0 | 0 | 0.0864% |
| met3_l200_w3 | Y1 | 77 | 124 | 0 | 0 | 0 | 0 | 0 | 0.0262% |
| met3_l200_w3 | Y2 | 153 | 48 | 0 | 0 | 0 | 0 | 0 | 0.0131% |
| met3_l200_w5 | Y1 | 107 | 94 | 0 | 0 | 0 | 0 | 0 | 0.0188% |
| met3_l200_w5 | Y2 | 201 | 0 | 0 | 0 | 0 | 0 | 0 | 0.00942% |
| met3_l200_w10 | Y1 | 151 | 50 | 0 | 0 | 0 | 0 | 0 | 0.0133% |
| met3_l200_w10 | Y2 | 201 | 0 | 0 | 0 | 0 | 0 | 0 | 0.00664% |
| met3_l200_w20 | Y1 | 191 | 10 | 0 | 0 | 0 | 0 | 0 | 0.0105% |
| met3_l200_w20 | Y2 | 201 | 0 | 0 | 0 | 0 | 0 | 0 | 0.00525% |
| met3_l400_w0p3 | Y1 | 3 | 26 | 58 | 114 | 0 | 0 | 0 | 0.691% |
| met3_l400_w0p3 | Y2 | 6 | 52 | 116 | 27 | 0 | 0 | 0 | 0.346% |
| met3_l400_w3 | Y1 | 19 | 172 | 10 | 0 | 0 | 0 | 0 | 0.105% |
| met3_l400_w3 | Y2 | 38 | 163 | 0 | 0 | 0 | 0 | 0 | 0.0526% |
| met3_l400_w5 | Y1 | 27 | 174 | 0 | 0 | 0 | 0 | 0 | 0.0759% |
| met3_l400_w5 | Y2 | 53 | 148 | 0 | 0 | 0 | 0 | 0 | 0.0379% |
| met3_l400_w10 | Y1 | 37 | 164 | 0 | 0 | 0 | 0 | 0 | 0.0537% |
| met3_l400_w10 | Y2 | 75 | 126 | 0 | 0 | 0 | 0 | 0 | 0.0269% |
| met3_l400_w20 | Y1 | 47 | 154 | 0 | 0 | 0 | 0 | 0 | 0.0426% |
| met3_l400_w20 | Y2 | 94 | 107 | 0 | 0 | 0 | 0 | 0 | 0.0213% |
| met3_l800_w0p3 | Y1 | 0 | 7 | 15 | 51 | 128 | 0 | 0 | 2.77% |
| met3_l800_w0p3 | Y2 | 1 | 14 | 29 | 101 | 56 | 0 | 0 | 1.38% |
| met3_l800_w3 | Y1 | 5 | 43 | 95 | 58 | 0 | 0 | 0 | 0.422% |
| met3_l800_w3 | Y2 | 10 | 85 | 106 | 0 | 0 | 0 | 0 | 0.211% |
| met3_l800_w5 | Y1 | 7 | 59 | 131 | 4 | 0 | 0 | 0 | 0.305% |
| met3_l800_w5 | Y2 | 13 | 119 | 69 | 0 | 0 | 0 | 0 | 0.152% |
| met3_l800_w10 | Y1 | 9 | 84 | 108 | 0 | 0 | 0 | 0 | 0.216% |
| met3_l800_w10 | Y2 | 19 | 167 | 15 | 0 | 0 | 0 | 0 | 0.108% |
| met3_l800_w20 | Y1 | 12 | 105 | 84 | 0 | 0 | 0 | 0 | 0.171% |
| met3_l800_w20 | Y2 | 23 | 178 | 0 | 0 | 0 | 0 | 0 | 0.0857% |

Pins, decided over all 20 training lines (resolution floor 0.001 per decade): pinned Ls, Lsk, Rsub; no effect Rsk, Csub; free Rs, Cox.

| line | series singular values | shunt singular values | resolution (free fit) | R²C/48 (pH) | R/12 (Ω) | ωRC at 25 GHz |
|---|---|---|---|---|---|---|
| met3_l100_w0p3 | 2.3 0.00057 4.6e-11 2.2e-11 | 2.3 0.00029 6.5e-09 | Ls 1.3e-06 Lsk 0.00057 Rsub 0.00029 | 0.0121 | 0.733 | 0.0104 |
| met3_l100_w3 | 2.3 6.4e-05 1.1e-09 4.9e-11 | 2.3 4.3e-05 1.5e-10 | Ls 3e-05 Lsk 5.6e-05 Rsub 4.3e-05 | 0.000203 | 0.082 | 0.00155 |
| met3_l100_w5 | 2.3 5.1e-05 1e-10 4.6e-11 | 2.3 3.1e-05 8.9e-11 | Ls 1.2e-05 Lsk 5e-05 Rsub 3.1e-05 | 8.77e-05 | 0.0495 | 0.00111 |
| met3_l100_w10 | 2.3 3.2e-05 5e-11 1.1e-11 | 2.3 2.2e-05 6e-11 | Ls 2.8e-05 Lsk 1.5e-05 Rsub 2.2e-05 | 3.09e-05 | 0.0248 | 0.000781 |
| met3_l100_w20 | 2.3 4e-05 4e-08 5.2e-11 | 2.3 1.7e-06 1.4e-09 | Ls 2.8e-05 Lsk 2.8e-05 Rsub 7.5e-07 | 1.22e-05 | 0.0124 | 0.000614 |
| met3_l200_w0p3 | 2.3 0.0023 5.4e-07 2.1e-10 | 2.3 0.0012 1e-07 | Ls 0.0023 Lsk 2.4e-07 Rsub 0.0012 | 0.0968 | 1.47 | 0.0415 |
| met3_l200_w3 | 2.3 0.00032 4.2e-11 2e-15 | 2.3 0.00017 2.4e-09 | Ls 0.00032 Lsk 3e-05 Rsub 0.00017 | 0.00164 | 0.164 | 0.00628 |
| met3_l200_w5 | 2.3 0.00024 4.5e-11 1.8e-15 | 2.3 0.00013 1.2e-09 | Ls 0.00024 Lsk 1e-05 Rsub 0.00013 | 0.000712 | 0.0989 | 0.00452 |
| met3_l200_w10 | 2.3 0.00014 6.8e-10 5.5e-11 | 2.3 8.9e-05 6.1e-10 | Ls 0.00014 Lsk 4e-05 Rsub 8.9e-05 | 0.000252 | 0.0497 | 0.00319 |
| met3_l200_w20 | 2.3 0.0001 5.1e-11 1.1e-11 | 2.3 7e-05 3.9e-10 | Ls 6.1e-05 Lsk 7.9e-05 Rsub 7e-05 | 9.99e-05 | 0.0249 | 0.00252 |
| met3_l400_w0p3 | 2.3 0.0092 4.9e-11 1.1e-11 | 2.3 0.0046 1.7e-06 | Ls 0.0092 Lsk 5.5e-05 Rsub 0.0046 | 0.775 | 2.93 | 0.166 |
| met3_l400_w3 | 2.3 0.0013 4.8e-11 7.7e-12 | 2.3 0.0007 3.9e-08 | Ls 0.0013 Lsk 6.8e-05 Rsub 0.0007 | 0.0132 | 0.328 | 0.0253 |
| met3_l400_w5 | 2.3 0.001 4.5e-11 2.3e-11 | 2.3 0.00051 2e-08 | Ls 4.4e-06 Lsk 0.001 Rsub 0.00051 | 0.00574 | 0.198 | 0.0182 |
| met3_l400_w10 | 2.3 0.00072 3.3e-07 4.5e-11 | 2.3 0.00036 1e-08 | Ls 0.00072 Lsk 1.5e-07 Rsub 0.00036 | 0.00204 | 0.0993 | 0.0129 |
| met3_l400_w20 | 2.3 0.00056 4.4e-11 0 | 2.3 0.00028 6.3e-09 | Ls 0.00056 Lsk 9.6e-06 Rsub 0.00028 | 0.00081 | 0.0498 | 0.0102 |
| met3_l800_w0p3 | 2.3 0.037 4.3e-11 0 | 2.3 0.018 2.7e-05 | Ls 0.037 Lsk 5.9e-08 Rsub 0.018 | 6.21 | 5.87 | 0.665 |
| met3_l800_w3 | 2.3 0.0056 4.7e-11 1.8e-11 | 2.3 0.0028 6.2e-07 | Ls 0.0056 Lsk 8.3e-06 Rsub 0.0028 | 0.106 | 0.656 | 0.101 |
| met3_l800_w5 | 2.3 0.004 4.9e-11 1.5e-11 | 2.3 0.002 3.2e-07 | Ls 0.004 Lsk 3.2e-05 Rsub 0.002 | 0.0461 | 0.396 | 0.0732 |
| met3_l800_w10 | 2.3 0.0029 4.3e-11 7.6e-15 | 2.3 0.00014 2.9e-06 | Ls 0.0029 Lsk 3.2e-06 Rsub 6.5e-05 | 0.0164 | 0.199 | 0.0519 |
| met3_l800_w20 | 2.3 0.0021 4.5e-11 2.9e-11 | 2.3 0.0011 1e-07 | Ls 0.00023 Lsk 0.0021 Rsub 0.0011 | 0.00652 | 0.0995 | 0.0412 |

Form-fit error over the training lines:

| element | form | rms | worst | worst line |
|---|---|---|---|---|
| Rs | a + b*l + c/W + d/W**2 + e*l/(W + h) + f*l/W**2 + g*l/W**3 | 0.00341% | 0.0132% | met3_l800_w0p3 |
| Cox | a + b*l + c*W + d*W**2 + e*l*W | 0.00187% | 0.00449% | met3_l800_w0p3 |
| end correction, each end | a + b*W | 0.174% | 0.634% | met3_l100_w0p3 |

Capacitance of each built line at ff: the de-embedded line (test structure less open, the Y-fit's input), the bare line drawn alone (the timing and DC reference), their difference beside 4 W f with Magic's met3 fringe f = 36.05 aF/um of style ngspice(lrlc) from the kit's technology file, and the model's total with its end correction:

| line | set | de-embedded (fF) | bare line (fF) | bare less de-embedded (fF) | 4 W f (fF) | model (fF) | model against bare (%) |
|---|---|---|---|---|---|---|---|
| met3_l100_w0p3 | training | 7.4944 | 7.5376 | 0.0432 | 0.0433 | 7.5380 | +0.004 |
| met3_l100_w3 | training | 10.0540 | 10.4863 | 0.4323 | 0.4326 | 10.4864 | +0.001 |
| met3_l100_w5 | training | 11.9490 | 12.6705 | 0.7215 | 0.7210 | 12.6705 | +0.000 |
| met3_l100_w10 | training | 16.6890 | 18.1310 | 1.4420 | 1.4420 | 18.1307 | -0.001 |
| met3_l100_w20 | training | 26.1680 | 29.0520 | 2.8840 | 2.8840 | 29.0513 | -0.003 |
| met3_l200_w0p3 | training | 15.0100 | 15.0536 | 0.0436 | 0.0433 | 15.0536 | +0.000 |
| met3_l200_w3 | training | 20.3240 | 20.7563 | 0.4323 | 0.4326 | 20.7562 | -0.000 |
| met3_l200_w5 | training | 24.2590 | 24.9805 | 0.7215 | 0.7210 | 24.9804 | -0.001 |
| met3_l200_w10 | training | 34.0990 | 35.5410 | 1.4420 | 1.4420 | 35.5408 | -0.001 |
| met3_l200_w20 | training | 53.7780 | 56.6620 | 2.8840 | 2.8840 | 56.6616 | -0.001 |
| met3_l400_w0p3 | training | 30.0420 | 30.0856 | 0.0436 | 0.0433 | 30.0849 | -0.002 |
| met3_l400_w3 | training | 40.8640 | 41.2963 | 0.4323 | 0.4326 | 41.2957 | -0.001 |
| met3_l400_w5 | training | 48.8790 | 49.6005 | 0.7215 | 0.7210 | 49.6000 | -0.001 |
| met3_l400_w10 | training | 68.9190 | 70.3610 | 1.4420 | 1.4420 | 70.3608 | -0.000 |
| met3_l400_w20 | training | 108.9980 | 111.8820 | 2.8840 | 2.8840 | 111.8824 | +0.000 |
| met3_l800_w0p3 | training | 60.1060 | 60.1496 | 0.0436 | 0.0433 | 60.1476 | -0.003 |
| met3_l800_w3 | training | 81.9440 | 82.3763 | 0.4323 | 0.4326 | 82.3748 | -0.002 |
| met3_l800_w5 | training | 98.1190 | 98.8405 | 0.7215 | 0.7210 | 98.8394 | -0.001 |
| met3_l800_w10 | training | 138.5590 | 140.0010 | 1.4420 | 1.4420 | 140.0009 | -0.000 |
| met3_l800_w20 | training | 219.4380 | 222.3220 | 2.8840 | 2.8840 | 222.3239 | +0.001 |
| met3_l150_w0p5 | held-out | 11.5440 | 11.6160 | 0.0720 | 0.0721 | 11.6162 | +0.002 |
| met3_l150_w2 | held-out | 13.7310 | 14.0192 | 0.2882 | 0.2884 | 14.0193 | +0.001 |
| met3_l150_w4 | held-out | 16.6470 | 17.2234 | 0.5764 | 0.5768 | 17.2234 | -0.000 |
| met3_l150_w7 | held-out | 21.0200 | 22.0297 | 1.0097 | 1.0094 | 22.0296 | -0.001 |
| met3_l150_w15 | held-out | 32.6830 | 34.8465 | 2.1635 | 2.1630 | 34.8461 | -0.001 |
| met3_l300_w0p5 | held-out | 23.1240 | 23.1960 | 0.0720 | 0.0721 | 23.1957 | -0.001 |
| met3_l300_w2 | held-out | 27.6060 | 27.8942 | 0.2882 | 0.2884 | 27.8939 | -0.001 |
| met3_l300_w4 | held-out | 33.5820 | 34.1584 | 0.5764 | 0.5768 | 34.1581 | -0.001 |
| met3_l300_w7 | held-out | 42.5450 | 43.5547 | 1.0097 | 1.0094 | 43.5544 | -0.001 |
| met3_l300_w15 | held-out | 66.4480 | 68.6115 | 2.1635 | 2.1630 | 68.6114 | -0.000 |
| met3_l600_w0p5 | held-out | 46.2840 | 46.3560 | 0.0720 | 0.0721 | 46.3547 | -0.003 |
| met3_l600_w2 | held-out | 55.3560 | 55.6442 | 0.2882 | 0.2884 | 55.6430 | -0.002 |
| met3_l600_w4 | held-out | 67.4520 | 68.0284 | 0.5764 | 0.5768 | 68.0275 | -0.001 |
| met3_l600_w7 | held-out | 85.5950 | 86.6047 | 1.0097 | 1.0094 | 86.6041 | -0.001 |
| met3_l600_w15 | held-out | 133.9780 | 136.1410 | 2.1630 | 2.1630 | 136.1420 | +0.001 |
| met3_l700_w0p5 | held-out | 54.0040 | 54.0760 | 0.0720 | 0.0721 | 54.0744 | -0.003 |
| met3_l700_w2 | held-out | 64.6060 | 64.8942 | 0.2882 | 0.2884 | 64.8927 | -0.002 |
| met3_l700_w4 | held-out | 78.7420 | 79.3184 | 0.5764 | 0.5768 | 79.3173 | -0.001 |
| met3_l700_w7 | held-out | 99.9450 | 100.9550 | 1.0100 | 1.0094 | 100.9540 | -0.001 |
| met3_l700_w15 | held-out | 156.4880 | 158.6510 | 2.1630 | 2.1630 | 158.6522 | +0.001 |

## Held-out timing

From `signoff run signoff/ciwirefit.toml`, verdict PASS. It timed the line set met3_all, listed in tests/cases/lines/met3_all.txt, 20 of the 20 held-out met3 lines. Each row is one path and edge over its held-out lines. Errors are against the bare line's dense net, and the worst is the one of largest size. The bound is 5% or 2 ps, whichever is larger, and the two share columns give the path's worst model delay and slew error as a share of it. The wire share is the dense path's delay less the no-wire path's, as a share of the dense path's. The last two columns count the lines on which a lumped capacitance, or no wire at all, would be inside the bound too. Where no wire passes on every line, the wire moves that path's delay by less than the bound. The CI sample runs the dense and model copies only, so there the lumped and no-wire columns read 'not run'.

Each line of the set against its layer's training grid. A training line was fitted, so it is timed but it is not held out, and a chain of training lines tests the chaining and not the forms.

| line | benches | training grid |
|---|---|---|
| met3_l150_w0p5 | held-out | off the training grid in both axes |
| met3_l150_w2 | held-out | off the training grid in both axes |
| met3_l150_w4 | held-out | off the training grid in both axes |
| met3_l150_w7 | held-out | off the training grid in both axes |
| met3_l150_w15 | held-out | off the training grid in both axes |
| met3_l300_w0p5 | held-out | off the training grid in both axes |
| met3_l300_w2 | held-out | off the training grid in both axes |
| met3_l300_w4 | held-out | off the training grid in both axes |
| met3_l300_w7 | held-out | off the training grid in both axes |
| met3_l300_w15 | held-out | off the training grid in both axes |
| met3_l600_w0p5 | held-out | off the training grid in both axes |
| met3_l600_w2 | held-out | off the training grid in both axes |
| met3_l600_w4 | held-out | off the training grid in both axes |
| met3_l600_w7 | held-out | off the training grid in both axes |
| met3_l600_w15 | held-out | off the training grid in both axes |
| met3_l700_w0p5 | held-out | off the training grid in both axes |
| met3_l700_w2 | held-out | off the training grid in both axes |
| met3_l700_w4 | held-out | off the training grid in both axes |
| met3_l700_w7 | held-out | off the training grid in both axes |
| met3_l700_w15 | held-out | off the training grid in both axes |
| met3_l803_w0p5 | long | off the training grid in both axes, chained from 2 pieces of 401.5 um, which lie off the training grid in both axes |
| met3_l803_w3 | long | shares its width with the training grid, chained from 2 pieces of 401.5 um, which share their width with the training grid |
| met3_l1000_w0p5 | long | off the training grid in both axes, chained from 2 pieces of 500 um, which lie off the training grid in both axes |
| met3_l1000_w3 | long | shares its width with the training grid, chained from 2 pieces of 500 um, which share their width with the training grid |
| met3_l1600_w0p5 | long | off the training grid in both axes, chained from 2 pieces of 800 um, which share their length with the training grid |
| met3_l1600_w3 | long | shares its width with the training grid, chained from 2 pieces of 800 um, which are training lines, so it tests the chaining and not the forms |
| met3_l2400_w0p5 | long | off the training grid in both axes, chained from 3 pieces of 800 um, which share their length with the training grid |
| met3_l2400_w3 | long | shares its width with the training grid, chained from 3 pieces of 800 um, which are training lines, so it tests the chaining and not the forms |
| met3_l3200_w0p5 | long | off the training grid in both axes, chained from 4 pieces of 800 um, which share their length with the training grid |
| met3_l3200_w3 | long | shares its width with the training grid, chained from 4 pieces of 800 um, which are training lines, so it tests the chaining and not the forms |
| met3_l4000_w0p5 | long | off the training grid in both axes, chained from 5 pieces of 800 um, which share their length with the training grid |
| met3_l4000_w3 | long | shares its width with the training grid, chained from 5 pieces of 800 um, which are training lines, so it tests the chaining and not the forms |

| corner | driver | load pin | edge | lines | model delay error (%) | model slew error (%) | delay share of bound | slew share of bound | lumped-C delay error (%) | wire share (%) | lumped C passes | no wire passes |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | buf_8 | a21oi_2 A1 | rise | 20 | +0.039 | -0.058 | 0.008 | 0.012 | -0.83 | 16 to 69 | 20 of 20 | 0 of 20 |
| tt | buf_8 | a21oi_2 A1 | fall | 20 | +0.034 | -0.053 | 0.007 | 0.011 | -0.82 | 10 to 46 | 20 of 20 | 0 of 20 |
| tt | buf_8 | a21oi_2 A2 | rise | 20 | +0.038 | -0.057 | 0.008 | 0.011 | -0.85 | 15 to 69 | 20 of 20 | 0 of 20 |
| tt | buf_8 | a21oi_2 A2 | fall | 20 | +0.034 | -0.054 | 0.007 | 0.011 | -0.82 | 10 to 46 | 20 of 20 | 0 of 20 |
| tt | buf_8 | a21oi_2 B1 | rise | 20 | +0.037 | -0.052 | 0.007 | 0.010 | -0.86 | 16 to 70 | 20 of 20 | 0 of 20 |
| tt | buf_8 | a21oi_2 B1 | fall | 20 | +0.034 | -0.054 | 0.007 | 0.011 | -0.82 | 10 to 46 | 20 of 20 | 0 of 20 |
| tt | buf_8 | mux2_1 A0 | rise | 20 | +0.041 | -0.059 | 0.008 | 0.012 | -0.79 | 17 to 70 | 20 of 20 | 0 of 20 |
| tt | buf_8 | mux2_1 A0 | fall | 20 | +0.036 | -0.055 | 0.007 | 0.011 | -0.77 | 11 to 47 | 20 of 20 | 0 of 20 |
| tt | buf_8 | mux2_1 A1 | rise | 20 | +0.041 | -0.059 | 0.008 | 0.012 | -0.79 | 16 to 70 | 20 of 20 | 0 of 20 |
| tt | buf_8 | mux2_1 A1 | fall | 20 | +0.036 | -0.055 | 0.007 | 0.011 | -0.78 | 10 to 47 | 20 of 20 | 0 of 20 |
| tt | buf_8 | mux2_1 S | rise | 20 | +0.039 | -0.059 | 0.008 | 0.012 | -0.83 | 16 to 70 | 20 of 20 | 0 of 20 |
| tt | buf_8 | mux2_1 S | fall | 20 | +0.035 | -0.052 | 0.007 | 0.010 | -0.80 | 10 to 46 | 20 of 20 | 0 of 20 |
| tt | buf_8 | gpiov2 OUT | rise | 20 | +0.033 | -0.049 | 0.007 | 0.010 | -0.93 | 14 to 68 | 20 of 20 | 0 of 20 |
| tt | buf_8 | gpiov2 OUT | fall | 20 | +0.031 | -0.046 | 0.006 | 0.009 | -0.91 | 8 to 44 | 20 of 20 | 0 of 20 |
| tt | clkbuf_4 | a21oi_2 A1 | rise | 20 | +0.020 | -0.035 | 0.004 | 0.007 | -0.48 | 21 to 75 | 20 of 20 | 0 of 20 |
| tt | clkbuf_4 | a21oi_2 A1 | fall | 20 | +0.022 | -0.034 | 0.004 | 0.007 | -0.45 | 16 to 65 | 20 of 20 | 0 of 20 |
| tt | clkbuf_4 | a21oi_2 A2 | rise | 20 | +0.019 | -0.035 | 0.004 | 0.007 | -0.49 | 20 to 75 | 20 of 20 | 0 of 20 |
| tt | clkbuf_4 | a21oi_2 A2 | fall | 20 | +0.022 | -0.033 | 0.004 | 0.007 | -0.45 | 16 to 65 | 20 of 20 | 0 of 20 |
| tt | clkbuf_4 | a21oi_2 B1 | rise | 20 | +0.019 | -0.035 | 0.004 | 0.007 | -0.50 | 21 to 75 | 20 of 20 | 0 of 20 |
| tt | clkbuf_4 | a21oi_2 B1 | fall | 20 | +0.022 | -0.035 | 0.004 | 0.007 | -0.45 | 16 to 65 | 20 of 20 | 0 of 20 |
| tt | clkbuf_4 | mux2_1 A0 | rise | 20 | +0.021 | -0.039 | 0.004 | 0.008 | -0.45 | 23 to 77 | 20 of 20 | 0 of 20 |
| tt | clkbuf_4 | mux2_1 A0 | fall | 20 | +0.024 | -0.034 | 0.005 | 0.007 | -0.43 | 18 to 66 | 20 of 20 | 0 of 20 |
| tt | clkbuf_4 | mux2_1 A1 | rise | 20 | +0.021 | -0.039 | 0.004 | 0.008 | -0.46 | 23 to 77 | 20 of 20 | 0 of 20 |
| tt | clkbuf_4 | mux2_1 A1 | fall | 20 | +0.024 | -0.034 | 0.005 | 0.007 | -0.43 | 18 to 66 | 20 of 20 | 0 of 20 |
| tt | clkbuf_4 | mux2_1 S | rise | 20 | +0.020 | -0.037 | 0.004 | 0.007 | -0.48 | 21 to 76 | 20 of 20 | 0 of 20 |
| tt | clkbuf_4 | mux2_1 S | fall | 20 | +0.023 | -0.034 | 0.005 | 0.007 | -0.44 | 17 to 65 | 20 of 20 | 0 of 20 |
| tt | clkbuf_4 | gpiov2 OUT | rise | 20 | +0.016 | -0.032 | 0.003 | 0.006 | -0.54 | 17 to 73 | 20 of 20 | 0 of 20 |
| tt | clkbuf_4 | gpiov2 OUT | fall | 20 | +0.020 | -0.030 | 0.004 | 0.006 | -0.50 | 14 to 62 | 20 of 20 | 0 of 20 |
| tt | dlygate4sd3_1 | a21oi_2 A1 | rise | 20 | -0.003 | -0.018 | 0.001 | 0.004 | -0.10 | 15 to 70 | 20 of 20 | 0 of 20 |
| tt | dlygate4sd3_1 | a21oi_2 A1 | fall | 20 | +0.005 | -0.021 | 0.001 | 0.004 | -0.12 | 11 to 52 | 20 of 20 | 0 of 20 |
| tt | dlygate4sd3_1 | a21oi_2 A2 | rise | 20 | -0.003 | -0.018 | 0.001 | 0.004 | -0.11 | 15 to 70 | 20 of 20 | 0 of 20 |
| tt | dlygate4sd3_1 | a21oi_2 A2 | fall | 20 | +0.005 | -0.020 | 0.001 | 0.004 | -0.12 | 11 to 52 | 20 of 20 | 0 of 20 |
| tt | dlygate4sd3_1 | a21oi_2 B1 | rise | 20 | -0.003 | -0.018 | 0.001 | 0.004 | -0.11 | 15 to 70 | 20 of 20 | 0 of 20 |
| tt | dlygate4sd3_1 | a21oi_2 B1 | fall | 20 | +0.005 | -0.021 | 0.001 | 0.004 | -0.12 | 11 to 52 | 20 of 20 | 0 of 20 |
| tt | dlygate4sd3_1 | mux2_1 A0 | rise | 20 | -0.003 | -0.019 | 0.001 | 0.004 | -0.10 | 16 to 71 | 20 of 20 | 0 of 20 |
| tt | dlygate4sd3_1 | mux2_1 A0 | fall | 20 | +0.005 | -0.020 | 0.001 | 0.004 | -0.11 | 12 to 53 | 20 of 20 | 0 of 20 |
| tt | dlygate4sd3_1 | mux2_1 A1 | rise | 20 | -0.003 | -0.019 | 0.001 | 0.004 | -0.10 | 16 to 71 | 20 of 20 | 0 of 20 |
| tt | dlygate4sd3_1 | mux2_1 A1 | fall | 20 | +0.005 | -0.020 | 0.001 | 0.004 | -0.11 | 12 to 53 | 20 of 20 | 0 of 20 |
| tt | dlygate4sd3_1 | mux2_1 S | rise | 20 | -0.003 | -0.018 | 0.001 | 0.004 | -0.10 | 15 to 70 | 20 of 20 | 0 of 20 |
| tt | dlygate4sd3_1 | mux2_1 S | fall | 20 | +0.005 | -0.020 | 0.001 | 0.004 | -0.12 | 11 to 52 | 20 of 20 | 0 of 20 |
| tt | dlygate4sd3_1 | gpiov2 OUT | rise | 20 | -0.003 | -0.016 | 0.001 | 0.003 | -0.12 | 13 to 68 | 20 of 20 | 0 of 20 |
| tt | dlygate4sd3_1 | gpiov2 OUT | fall | 20 | +0.004 | -0.019 | 0.001 | 0.004 | -0.14 | 9 to 50 | 20 of 20 | 0 of 20 |
| tt | gpiov2 | a21oi_2 A1 | rise | 20 | +0.008 | -0.078 | 0.002 | 0.016 | -0.13 | 2 to 15 | 20 of 20 | 8 of 20 |
| tt | gpiov2 | a21oi_2 A1 | fall | 20 | +0.006 | -0.030 | 0.001 | 0.006 | -0.11 | 2 to 16 | 20 of 20 | 6 of 20 |
| tt | gpiov2 | a21oi_2 A2 | rise | 20 | +0.007 | -0.077 | 0.001 | 0.015 | -0.13 | 2 to 15 | 20 of 20 | 8 of 20 |
| tt | gpiov2 | a21oi_2 A2 | fall | 20 | +0.006 | -0.030 | 0.001 | 0.006 | -0.11 | 2 to 16 | 20 of 20 | 6 of 20 |
| tt | gpiov2 | a21oi_2 B1 | rise | 20 | +0.007 | -0.069 | 0.001 | 0.014 | -0.13 | 2 to 15 | 20 of 20 | 8 of 20 |
| tt | gpiov2 | a21oi_2 B1 | fall | 20 | +0.006 | -0.030 | 0.001 | 0.006 | -0.11 | 2 to 16 | 20 of 20 | 6 of 20 |
| tt | gpiov2 | mux2_1 A0 | rise | 20 | +0.008 | -0.082 | 0.002 | 0.016 | -0.12 | 2 to 15 | 20 of 20 | 8 of 20 |
| tt | gpiov2 | mux2_1 A0 | fall | 20 | +0.006 | -0.036 | 0.001 | 0.007 | -0.10 | 3 to 16 | 20 of 20 | 5 of 20 |
| tt | gpiov2 | mux2_1 A1 | rise | 20 | +0.008 | -0.082 | 0.002 | 0.016 | -0.12 | 2 to 15 | 20 of 20 | 8 of 20 |
| tt | gpiov2 | mux2_1 A1 | fall | 20 | +0.006 | -0.031 | 0.001 | 0.006 | -0.10 | 3 to 16 | 20 of 20 | 5 of 20 |
| tt | gpiov2 | mux2_1 S | rise | 20 | +0.008 | -0.080 | 0.002 | 0.016 | -0.12 | 2 to 15 | 20 of 20 | 8 of 20 |
| tt | gpiov2 | mux2_1 S | fall | 20 | +0.006 | -0.033 | 0.001 | 0.007 | -0.11 | 3 to 16 | 20 of 20 | 5 of 20 |
| tt | gpiov2 | gpiov2 OUT | rise | 20 | +0.007 | -0.063 | 0.001 | 0.013 | -0.14 | 2 to 15 | 20 of 20 | 8 of 20 |
| tt | gpiov2 | gpiov2 OUT | fall | 20 | +0.006 | -0.030 | 0.001 | 0.006 | -0.13 | 2 to 15 | 20 of 20 | 6 of 20 |

At tt, the wire moves the delay by less than the bound on met3_l150_w0p5, met3_l150_w15, met3_l150_w2, met3_l150_w4, met3_l150_w7, met3_l300_w0p5, met3_l300_w2, met3_l300_w4 for gpiov2 → a21oi_2 A1 rise, gpiov2 → a21oi_2 A2 rise, gpiov2 → a21oi_2 B1 rise, gpiov2 → mux2_1 A0 rise, gpiov2 → mux2_1 A1 rise, gpiov2 → mux2_1 S rise, gpiov2 → gpiov2 OUT rise, so there a model with no wire would pass too.
At tt, the wire moves the delay by less than the bound on met3_l150_w0p5, met3_l150_w2, met3_l150_w4, met3_l150_w7, met3_l300_w0p5, met3_l300_w2 for gpiov2 → a21oi_2 A1 fall, gpiov2 → a21oi_2 A2 fall, gpiov2 → a21oi_2 B1 fall, gpiov2 → gpiov2 OUT fall, so there a model with no wire would pass too.
At tt, the wire moves the delay by less than the bound on met3_l150_w0p5, met3_l150_w2, met3_l150_w4, met3_l150_w7, met3_l300_w0p5 for gpiov2 → mux2_1 A0 fall, gpiov2 → mux2_1 A1 fall, gpiov2 → mux2_1 S fall, so there a model with no wire would pass too.

| corner | driver | load pin | edge | lines | model delay error (%) | model slew error (%) | delay share of bound | slew share of bound | lumped-C delay error (%) | wire share (%) | lumped C passes | no wire passes |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss | buf_8 | a21oi_2 A1 | rise | 20 | +0.038 | -0.102 | 0.008 | 0.020 | -1.01 | 18 to 74 | 20 of 20 | 0 of 20 |
| ss | buf_8 | a21oi_2 A1 | fall | 20 | +0.043 | -0.095 | 0.009 | 0.019 | -1.04 | 11 to 53 | 20 of 20 | 0 of 20 |
| ss | buf_8 | a21oi_2 A2 | rise | 20 | +0.037 | -0.100 | 0.007 | 0.020 | -1.02 | 18 to 74 | 20 of 20 | 0 of 20 |
| ss | buf_8 | a21oi_2 A2 | fall | 20 | +0.043 | -0.095 | 0.009 | 0.019 | -1.04 | 11 to 53 | 20 of 20 | 0 of 20 |
| ss | buf_8 | a21oi_2 B1 | rise | 20 | +0.037 | -0.095 | 0.007 | 0.019 | -1.02 | 18 to 74 | 20 of 20 | 0 of 20 |
| ss | buf_8 | a21oi_2 B1 | fall | 20 | +0.043 | -0.096 | 0.009 | 0.019 | -1.03 | 11 to 53 | 20 of 20 | 0 of 20 |
| ss | buf_8 | mux2_1 A0 | rise | 20 | +0.040 | -0.106 | 0.008 | 0.021 | -0.96 | 19 to 75 | 20 of 20 | 0 of 20 |
| ss | buf_8 | mux2_1 A0 | fall | 20 | +0.044 | -0.102 | 0.009 | 0.020 | -0.99 | 12 to 54 | 20 of 20 | 0 of 20 |
| ss | buf_8 | mux2_1 A1 | rise | 20 | +0.039 | -0.105 | 0.008 | 0.021 | -0.97 | 19 to 74 | 20 of 20 | 0 of 20 |
| ss | buf_8 | mux2_1 A1 | fall | 20 | +0.044 | -0.102 | 0.009 | 0.020 | -0.99 | 12 to 54 | 20 of 20 | 0 of 20 |
| ss | buf_8 | mux2_1 S | rise | 20 | +0.038 | -0.103 | 0.008 | 0.021 | -0.99 | 18 to 74 | 20 of 20 | 0 of 20 |
| ss | buf_8 | mux2_1 S | fall | 20 | +0.043 | -0.099 | 0.009 | 0.020 | -1.02 | 11 to 53 | 20 of 20 | 0 of 20 |
| ss | buf_8 | gpiov2 OUT | rise | 20 | +0.033 | -0.090 | 0.007 | 0.018 | -1.10 | 16 to 72 | 20 of 20 | 0 of 20 |
| ss | buf_8 | gpiov2 OUT | fall | 20 | +0.039 | -0.085 | 0.008 | 0.017 | -1.14 | 10 to 51 | 20 of 20 | 0 of 20 |
| ss | clkbuf_4 | a21oi_2 A1 | rise | 20 | -0.014 | -0.082 | 0.003 | 0.016 | -0.56 | 22 to 78 | 20 of 20 | 0 of 20 |
| ss | clkbuf_4 | a21oi_2 A1 | fall | 20 | +0.011 | -0.077 | 0.002 | 0.015 | -0.54 | 19 to 72 | 20 of 20 | 0 of 20 |
| ss | clkbuf_4 | a21oi_2 A2 | rise | 20 | -0.014 | -0.081 | 0.003 | 0.016 | -0.57 | 22 to 77 | 20 of 20 | 0 of 20 |
| ss | clkbuf_4 | a21oi_2 A2 | fall | 20 | +0.011 | -0.076 | 0.002 | 0.015 | -0.54 | 19 to 72 | 20 of 20 | 0 of 20 |
| ss | clkbuf_4 | a21oi_2 B1 | rise | 20 | -0.014 | -0.079 | 0.003 | 0.016 | -0.57 | 22 to 78 | 20 of 20 | 0 of 20 |
| ss | clkbuf_4 | a21oi_2 B1 | fall | 20 | +0.011 | -0.078 | 0.002 | 0.016 | -0.54 | 19 to 72 | 20 of 20 | 0 of 20 |
| ss | clkbuf_4 | mux2_1 A0 | rise | 20 | -0.014 | -0.086 | 0.003 | 0.017 | -0.53 | 25 to 79 | 20 of 20 | 0 of 20 |
| ss | clkbuf_4 | mux2_1 A0 | fall | 20 | +0.012 | -0.079 | 0.002 | 0.016 | -0.51 | 21 to 74 | 20 of 20 | 0 of 20 |
| ss | clkbuf_4 | mux2_1 A1 | rise | 20 | -0.014 | -0.085 | 0.003 | 0.017 | -0.54 | 24 to 79 | 20 of 20 | 0 of 20 |
| ss | clkbuf_4 | mux2_1 A1 | fall | 20 | +0.012 | -0.079 | 0.002 | 0.016 | -0.52 | 21 to 73 | 20 of 20 | 0 of 20 |
| ss | clkbuf_4 | mux2_1 S | rise | 20 | -0.014 | -0.083 | 0.003 | 0.017 | -0.55 | 23 to 78 | 20 of 20 | 0 of 20 |
| ss | clkbuf_4 | mux2_1 S | fall | 20 | +0.011 | -0.077 | 0.002 | 0.015 | -0.53 | 20 to 73 | 20 of 20 | 0 of 20 |
| ss | clkbuf_4 | gpiov2 OUT | rise | 20 | -0.014 | -0.074 | 0.003 | 0.015 | -0.61 | 19 to 75 | 20 of 20 | 0 of 20 |
| ss | clkbuf_4 | gpiov2 OUT | fall | 20 | +0.011 | -0.070 | 0.002 | 0.014 | -0.58 | 16 to 70 | 20 of 20 | 0 of 20 |
| ss | dlygate4sd3_1 | a21oi_2 A1 | rise | 20 | -0.024 | -0.064 | 0.005 | 0.013 | -0.16 | 24 to 81 | 20 of 20 | 0 of 20 |
| ss | dlygate4sd3_1 | a21oi_2 A1 | fall | 20 | -0.013 | -0.067 | 0.003 | 0.013 | -0.19 | 15 to 66 | 20 of 20 | 0 of 20 |
| ss | dlygate4sd3_1 | a21oi_2 A2 | rise | 20 | -0.024 | -0.064 | 0.005 | 0.013 | -0.16 | 23 to 81 | 20 of 20 | 0 of 20 |
| ss | dlygate4sd3_1 | a21oi_2 A2 | fall | 20 | -0.013 | -0.065 | 0.003 | 0.013 | -0.19 | 15 to 66 | 20 of 20 | 0 of 20 |
| ss | dlygate4sd3_1 | a21oi_2 B1 | rise | 20 | -0.025 | -0.064 | 0.005 | 0.013 | -0.16 | 24 to 82 | 20 of 20 | 0 of 20 |
| ss | dlygate4sd3_1 | a21oi_2 B1 | fall | 20 | -0.013 | -0.065 | 0.003 | 0.013 | -0.19 | 15 to 66 | 20 of 20 | 0 of 20 |
| ss | dlygate4sd3_1 | mux2_1 A0 | rise | 20 | -0.024 | -0.067 | 0.005 | 0.013 | -0.15 | 26 to 82 | 20 of 20 | 0 of 20 |
| ss | dlygate4sd3_1 | mux2_1 A0 | fall | 20 | -0.013 | -0.067 | 0.003 | 0.013 | -0.18 | 17 to 67 | 20 of 20 | 0 of 20 |
| ss | dlygate4sd3_1 | mux2_1 A1 | rise | 20 | -0.024 | -0.067 | 0.005 | 0.013 | -0.15 | 25 to 82 | 20 of 20 | 0 of 20 |
| ss | dlygate4sd3_1 | mux2_1 A1 | fall | 20 | -0.013 | -0.068 | 0.003 | 0.014 | -0.18 | 16 to 67 | 20 of 20 | 0 of 20 |
| ss | dlygate4sd3_1 | mux2_1 S | rise | 20 | -0.024 | -0.064 | 0.005 | 0.013 | -0.15 | 24 to 82 | 20 of 20 | 0 of 20 |
| ss | dlygate4sd3_1 | mux2_1 S | fall | 20 | -0.013 | -0.066 | 0.003 | 0.013 | -0.19 | 15 to 66 | 20 of 20 | 0 of 20 |
| ss | dlygate4sd3_1 | gpiov2 OUT | rise | 20 | -0.024 | -0.058 | 0.005 | 0.012 | -0.17 | 21 to 80 | 20 of 20 | 0 of 20 |
| ss | dlygate4sd3_1 | gpiov2 OUT | fall | 20 | -0.013 | -0.061 | 0.003 | 0.012 | -0.21 | 13 to 64 | 20 of 20 | 0 of 20 |
| ss | gpiov2 | a21oi_2 A1 | rise | 20 | +0.009 | -0.123 | 0.002 | 0.025 | -0.17 | 2 to 18 | 20 of 20 | 6 of 20 |
| ss | gpiov2 | a21oi_2 A1 | fall | 20 | +0.007 | -0.066 | 0.001 | 0.013 | -0.15 | 3 to 18 | 20 of 20 | 3 of 20 |
| ss | gpiov2 | a21oi_2 A2 | rise | 20 | +0.009 | -0.119 | 0.002 | 0.024 | -0.17 | 2 to 17 | 20 of 20 | 6 of 20 |
| ss | gpiov2 | a21oi_2 A2 | fall | 20 | +0.007 | -0.066 | 0.001 | 0.013 | -0.15 | 3 to 18 | 20 of 20 | 3 of 20 |
| ss | gpiov2 | a21oi_2 B1 | rise | 20 | +0.009 | -0.119 | 0.002 | 0.024 | -0.17 | 2 to 18 | 20 of 20 | 6 of 20 |
| ss | gpiov2 | a21oi_2 B1 | fall | 20 | +0.007 | -0.068 | 0.001 | 0.014 | -0.15 | 3 to 18 | 20 of 20 | 3 of 20 |
| ss | gpiov2 | mux2_1 A0 | rise | 20 | +0.009 | -0.133 | 0.002 | 0.027 | -0.16 | 2 to 18 | 20 of 20 | 6 of 20 |
| ss | gpiov2 | mux2_1 A0 | fall | 20 | +0.007 | -0.069 | 0.001 | 0.014 | -0.14 | 3 to 19 | 20 of 20 | 3 of 20 |
| ss | gpiov2 | mux2_1 A1 | rise | 20 | +0.009 | -0.131 | 0.002 | 0.026 | -0.16 | 2 to 18 | 20 of 20 | 6 of 20 |
| ss | gpiov2 | mux2_1 A1 | fall | 20 | +0.007 | -0.069 | 0.001 | 0.014 | -0.14 | 3 to 19 | 20 of 20 | 3 of 20 |
| ss | gpiov2 | mux2_1 S | rise | 20 | +0.009 | -0.126 | 0.002 | 0.025 | -0.17 | 2 to 18 | 20 of 20 | 6 of 20 |
| ss | gpiov2 | mux2_1 S | fall | 20 | +0.007 | -0.067 | 0.001 | 0.013 | -0.14 | 3 to 18 | 20 of 20 | 3 of 20 |
| ss | gpiov2 | gpiov2 OUT | rise | 20 | +0.008 | -0.107 | 0.002 | 0.021 | -0.19 | 2 to 17 | 20 of 20 | 7 of 20 |
| ss | gpiov2 | gpiov2 OUT | fall | 20 | +0.006 | -0.062 | 0.001 | 0.012 | -0.16 | 3 to 18 | 20 of 20 | 5 of 20 |

At ss, the wire moves the delay by less than the bound on met3_l150_w0p5, met3_l150_w2, met3_l150_w4, met3_l150_w7, met3_l300_w0p5, met3_l300_w2 for gpiov2 → a21oi_2 A1 rise, gpiov2 → a21oi_2 A2 rise, gpiov2 → a21oi_2 B1 rise, gpiov2 → mux2_1 A0 rise, gpiov2 → mux2_1 A1 rise, gpiov2 → mux2_1 S rise, so there a model with no wire would pass too.
At ss, the wire moves the delay by less than the bound on met3_l150_w0p5, met3_l150_w2, met3_l150_w4 for gpiov2 → a21oi_2 A1 fall, gpiov2 → a21oi_2 A2 fall, gpiov2 → a21oi_2 B1 fall, gpiov2 → mux2_1 A0 fall, gpiov2 → mux2_1 A1 fall, gpiov2 → mux2_1 S fall, so there a model with no wire would pass too.
At ss, the wire moves the delay by less than the bound on met3_l150_w0p5, met3_l150_w2, met3_l150_w4, met3_l150_w7, met3_l300_w0p5, met3_l300_w2, met3_l300_w4 for gpiov2 → gpiov2 OUT rise, so there a model with no wire would pass too.
At ss, the wire moves the delay by less than the bound on met3_l150_w0p5, met3_l150_w2, met3_l150_w4, met3_l150_w7, met3_l300_w0p5 for gpiov2 → gpiov2 OUT fall, so there a model with no wire would pass too.

| corner | driver | load pin | edge | lines | model delay error (%) | model slew error (%) | delay share of bound | slew share of bound | lumped-C delay error (%) | wire share (%) | lumped C passes | no wire passes |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ff | buf_8 | a21oi_2 A1 | rise | 20 | +0.025 | -0.032 | 0.005 | 0.006 | -0.59 | 15 to 69 | 20 of 20 | 0 of 20 |
| ff | buf_8 | a21oi_2 A1 | fall | 20 | +0.020 | -0.033 | 0.004 | 0.006 | -0.57 | 9 to 41 | 20 of 20 | 0 of 20 |
| ff | buf_8 | a21oi_2 A2 | rise | 20 | +0.025 | -0.031 | 0.005 | 0.006 | -0.60 | 15 to 69 | 20 of 20 | 0 of 20 |
| ff | buf_8 | a21oi_2 A2 | fall | 20 | +0.020 | -0.033 | 0.004 | 0.006 | -0.58 | 8 to 40 | 20 of 20 | 0 of 20 |
| ff | buf_8 | a21oi_2 B1 | rise | 20 | +0.025 | -0.029 | 0.005 | 0.006 | -0.61 | 15 to 69 | 20 of 20 | 0 of 20 |
| ff | buf_8 | a21oi_2 B1 | fall | 20 | +0.021 | -0.034 | 0.004 | 0.006 | -0.57 | 9 to 41 | 20 of 20 | 0 of 20 |
| ff | buf_8 | mux2_1 A0 | rise | 20 | +0.028 | -0.033 | 0.006 | 0.007 | -0.55 | 16 to 70 | 20 of 20 | 0 of 20 |
| ff | buf_8 | mux2_1 A0 | fall | 20 | +0.022 | -0.034 | 0.004 | 0.006 | -0.54 | 9 to 42 | 20 of 20 | 0 of 20 |
| ff | buf_8 | mux2_1 A1 | rise | 20 | +0.027 | -0.033 | 0.005 | 0.007 | -0.56 | 16 to 70 | 20 of 20 | 0 of 20 |
| ff | buf_8 | mux2_1 A1 | fall | 20 | +0.022 | -0.031 | 0.004 | 0.006 | -0.54 | 9 to 42 | 20 of 20 | 0 of 20 |
| ff | buf_8 | mux2_1 S | rise | 20 | +0.026 | -0.032 | 0.005 | 0.006 | -0.58 | 16 to 70 | 20 of 20 | 0 of 20 |
| ff | buf_8 | mux2_1 S | fall | 20 | +0.021 | -0.033 | 0.004 | 0.006 | -0.56 | 9 to 41 | 20 of 20 | 0 of 20 |
| ff | buf_8 | gpiov2 OUT | rise | 20 | +0.022 | -0.026 | 0.004 | 0.005 | -0.67 | 14 to 67 | 20 of 20 | 0 of 20 |
| ff | buf_8 | gpiov2 OUT | fall | 20 | +0.018 | -0.026 | 0.004 | 0.005 | -0.65 | 7 to 39 | 20 of 20 | 0 of 20 |
| ff | clkbuf_4 | a21oi_2 A1 | rise | 20 | +0.015 | -0.017 | 0.003 | 0.003 | -0.34 | 21 to 76 | 20 of 20 | 0 of 20 |
| ff | clkbuf_4 | a21oi_2 A1 | fall | 20 | +0.016 | -0.019 | 0.003 | 0.004 | -0.33 | 14 to 58 | 20 of 20 | 0 of 20 |
| ff | clkbuf_4 | a21oi_2 A2 | rise | 20 | +0.015 | -0.017 | 0.003 | 0.003 | -0.35 | 20 to 76 | 20 of 20 | 0 of 20 |
| ff | clkbuf_4 | a21oi_2 A2 | fall | 20 | +0.016 | -0.019 | 0.003 | 0.004 | -0.33 | 14 to 57 | 20 of 20 | 0 of 20 |
| ff | clkbuf_4 | a21oi_2 B1 | rise | 20 | +0.014 | -0.017 | 0.003 | 0.003 | -0.36 | 21 to 76 | 20 of 20 | 0 of 20 |
| ff | clkbuf_4 | a21oi_2 B1 | fall | 20 | +0.016 | -0.020 | 0.003 | 0.004 | -0.33 | 14 to 58 | 20 of 20 | 0 of 20 |
| ff | clkbuf_4 | mux2_1 A0 | rise | 20 | +0.016 | -0.020 | 0.003 | 0.004 | -0.32 | 23 to 77 | 20 of 20 | 0 of 20 |
| ff | clkbuf_4 | mux2_1 A0 | fall | 20 | +0.017 | -0.020 | 0.003 | 0.004 | -0.31 | 16 to 59 | 20 of 20 | 0 of 20 |
| ff | clkbuf_4 | mux2_1 A1 | rise | 20 | +0.016 | -0.020 | 0.003 | 0.004 | -0.32 | 23 to 77 | 20 of 20 | 0 of 20 |
| ff | clkbuf_4 | mux2_1 A1 | fall | 20 | +0.017 | -0.020 | 0.003 | 0.004 | -0.31 | 16 to 59 | 20 of 20 | 0 of 20 |
| ff | clkbuf_4 | mux2_1 S | rise | 20 | +0.015 | -0.019 | 0.003 | 0.004 | -0.34 | 21 to 76 | 20 of 20 | 0 of 20 |
| ff | clkbuf_4 | mux2_1 S | fall | 20 | +0.016 | -0.019 | 0.003 | 0.004 | -0.32 | 15 to 58 | 20 of 20 | 0 of 20 |
| ff | clkbuf_4 | gpiov2 OUT | rise | 20 | +0.012 | -0.016 | 0.002 | 0.003 | -0.39 | 17 to 73 | 20 of 20 | 0 of 20 |
| ff | clkbuf_4 | gpiov2 OUT | fall | 20 | +0.014 | -0.016 | 0.003 | 0.003 | -0.37 | 11 to 55 | 20 of 20 | 0 of 20 |
| ff | dlygate4sd3_1 | a21oi_2 A1 | rise | 20 | +0.002 | -0.007 | 0.000 | 0.001 | -0.08 | 16 to 72 | 20 of 20 | 0 of 20 |
| ff | dlygate4sd3_1 | a21oi_2 A1 | fall | 20 | +0.005 | -0.010 | 0.001 | 0.002 | -0.10 | 10 to 49 | 20 of 20 | 0 of 20 |
| ff | dlygate4sd3_1 | a21oi_2 A2 | rise | 20 | +0.002 | -0.007 | 0.000 | 0.001 | -0.08 | 16 to 72 | 20 of 20 | 0 of 20 |
| ff | dlygate4sd3_1 | a21oi_2 A2 | fall | 20 | +0.005 | -0.009 | 0.001 | 0.002 | -0.10 | 10 to 49 | 20 of 20 | 0 of 20 |
| ff | dlygate4sd3_1 | a21oi_2 B1 | rise | 20 | +0.002 | -0.007 | 0.000 | 0.001 | -0.08 | 17 to 72 | 20 of 20 | 0 of 20 |
| ff | dlygate4sd3_1 | a21oi_2 B1 | fall | 20 | +0.005 | -0.010 | 0.001 | 0.002 | -0.10 | 10 to 49 | 20 of 20 | 0 of 20 |
| ff | dlygate4sd3_1 | mux2_1 A0 | rise | 20 | +0.003 | -0.007 | 0.001 | 0.001 | -0.07 | 17 to 73 | 20 of 20 | 0 of 20 |
| ff | dlygate4sd3_1 | mux2_1 A0 | fall | 20 | +0.005 | -0.009 | 0.001 | 0.002 | -0.09 | 12 to 51 | 20 of 20 | 0 of 20 |
| ff | dlygate4sd3_1 | mux2_1 A1 | rise | 20 | +0.003 | -0.007 | 0.001 | 0.001 | -0.07 | 17 to 73 | 20 of 20 | 0 of 20 |
| ff | dlygate4sd3_1 | mux2_1 A1 | fall | 20 | +0.005 | -0.009 | 0.001 | 0.002 | -0.09 | 11 to 50 | 20 of 20 | 0 of 20 |
| ff | dlygate4sd3_1 | mux2_1 S | rise | 20 | +0.002 | -0.007 | 0.000 | 0.001 | -0.08 | 17 to 72 | 20 of 20 | 0 of 20 |
| ff | dlygate4sd3_1 | mux2_1 S | fall | 20 | +0.005 | -0.009 | 0.001 | 0.002 | -0.10 | 10 to 49 | 20 of 20 | 0 of 20 |
| ff | dlygate4sd3_1 | gpiov2 OUT | rise | 20 | +0.002 | -0.005 | 0.000 | 0.001 | -0.09 | 15 to 70 | 20 of 20 | 0 of 20 |
| ff | dlygate4sd3_1 | gpiov2 OUT | fall | 20 | +0.004 | -0.008 | 0.001 | 0.002 | -0.11 | 8 to 47 | 20 of 20 | 0 of 20 |
| ff | gpiov2 | a21oi_2 A1 | rise | 20 | +0.006 | -0.054 | 0.001 | 0.011 | -0.10 | 2 to 16 | 20 of 20 | 8 of 20 |
| ff | gpiov2 | a21oi_2 A1 | fall | 20 | +0.005 | -0.015 | 0.001 | 0.003 | -0.09 | 2 to 16 | 20 of 20 | 6 of 20 |
| ff | gpiov2 | a21oi_2 A2 | rise | 20 | +0.006 | -0.052 | 0.001 | 0.010 | -0.11 | 2 to 16 | 20 of 20 | 8 of 20 |
| ff | gpiov2 | a21oi_2 A2 | fall | 20 | +0.005 | -0.016 | 0.001 | 0.003 | -0.09 | 2 to 16 | 20 of 20 | 6 of 20 |
| ff | gpiov2 | a21oi_2 B1 | rise | 20 | +0.006 | -0.050 | 0.001 | 0.010 | -0.11 | 2 to 16 | 20 of 20 | 7 of 20 |
| ff | gpiov2 | a21oi_2 B1 | fall | 20 | +0.005 | -0.016 | 0.001 | 0.003 | -0.09 | 2 to 16 | 20 of 20 | 6 of 20 |
| ff | gpiov2 | mux2_1 A0 | rise | 20 | +0.007 | -0.053 | 0.001 | 0.011 | -0.10 | 2 to 17 | 20 of 20 | 6 of 20 |
| ff | gpiov2 | mux2_1 A0 | fall | 20 | +0.005 | -0.013 | 0.001 | 0.003 | -0.08 | 3 to 16 | 20 of 20 | 5 of 20 |
| ff | gpiov2 | mux2_1 A1 | rise | 20 | +0.007 | -0.053 | 0.001 | 0.011 | -0.10 | 2 to 17 | 20 of 20 | 6 of 20 |
| ff | gpiov2 | mux2_1 A1 | fall | 20 | +0.005 | -0.013 | 0.001 | 0.003 | -0.08 | 3 to 16 | 20 of 20 | 5 of 20 |
| ff | gpiov2 | mux2_1 S | rise | 20 | +0.006 | -0.053 | 0.001 | 0.011 | -0.10 | 2 to 16 | 20 of 20 | 7 of 20 |
| ff | gpiov2 | mux2_1 S | fall | 20 | +0.005 | -0.015 | 0.001 | 0.003 | -0.09 | 3 to 16 | 20 of 20 | 6 of 20 |
| ff | gpiov2 | gpiov2 OUT | rise | 20 | +0.006 | -0.042 | 0.001 | 0.008 | -0.12 | 2 to 16 | 20 of 20 | 8 of 20 |
| ff | gpiov2 | gpiov2 OUT | fall | 20 | +0.004 | -0.016 | 0.001 | 0.003 | -0.10 | 2 to 15 | 20 of 20 | 6 of 20 |

At ff, the wire moves the delay by less than the bound on met3_l150_w0p5, met3_l150_w15, met3_l150_w2, met3_l150_w4, met3_l150_w7, met3_l300_w0p5, met3_l300_w2, met3_l300_w4 for gpiov2 → a21oi_2 A1 rise, gpiov2 → a21oi_2 A2 rise, gpiov2 → gpiov2 OUT rise, so there a model with no wire would pass too.
At ff, the wire moves the delay by less than the bound on met3_l150_w0p5, met3_l150_w2, met3_l150_w4, met3_l150_w7, met3_l300_w0p5, met3_l300_w2 for gpiov2 → a21oi_2 A1 fall, gpiov2 → a21oi_2 A2 fall, gpiov2 → a21oi_2 B1 fall, gpiov2 → mux2_1 A0 rise, gpiov2 → mux2_1 A1 rise, gpiov2 → mux2_1 S fall, gpiov2 → gpiov2 OUT fall, so there a model with no wire would pass too.
At ff, the wire moves the delay by less than the bound on met3_l150_w0p5, met3_l150_w2, met3_l150_w4, met3_l150_w7, met3_l300_w0p5, met3_l300_w2, met3_l300_w4 for gpiov2 → a21oi_2 B1 rise, gpiov2 → mux2_1 S rise, so there a model with no wire would pass too.
At ff, the wire moves the delay by less than the bound on met3_l150_w0p5, met3_l150_w2, met3_l150_w4, met3_l150_w7, met3_l300_w0p5 for gpiov2 → mux2_1 A0 fall, gpiov2 → mux2_1 A1 fall, so there a model with no wire would pass too.

## Long lines

Each long line's chained model, and its lumped capacitance (the whole line's capacitance at the driver's output with no resistance), against the line's own dense net, from the same signoff run. Errors are given as a share of the bound (5% or 2 ps), so 1.0 is the limit, and the wire share is the dense path's delay less the no-wire path's, as a share of the dense path's. It timed 12 of the 12 long met3 lines of the line set met3_all, listed in tests/cases/lines/met3_all.txt. Of these, met3_l1600_w3 is chained from 2 pieces of 800 um; met3_l2400_w3 is chained from 3 pieces of 800 um; met3_l3200_w3 is chained from 4 pieces of 800 um; met3_l4000_w3 is chained from 5 pieces of 800 um. Those pieces are training lines, so such a line tests the chaining and not the forms.

| corner | line | path | edge | model delay | model slew | lumped C delay | lumped C slew | wire share (%) |
|---|---|---|---|---|---|---|---|---|
| tt | met3_l803_w0p5 | buf_8 → a21oi_2 A1 | rise | 0.002 | 0.005 | 0.200 | 0.237 | 47.5 |
| tt | met3_l803_w0p5 | buf_8 → a21oi_2 A1 | fall | 0.002 | 0.004 | 0.201 | 0.276 | 29.2 |
| tt | met3_l803_w3 | buf_8 → a21oi_2 A1 | rise | 0.000 | 0.002 | 0.035 | 0.038 | 54.3 |
| tt | met3_l803_w3 | buf_8 → a21oi_2 A1 | fall | 0.000 | 0.001 | 0.038 | 0.047 | 33.6 |
| tt | met3_l1000_w0p5 | buf_8 → a21oi_2 A1 | rise | 0.003 | 0.006 | 0.268 | 0.308 | 52.8 |
| tt | met3_l1000_w0p5 | buf_8 → a21oi_2 A1 | fall | 0.003 | 0.005 | 0.280 | 0.370 | 33.0 |
| tt | met3_l1000_w3 | buf_8 → a21oi_2 A1 | rise | 0.000 | 0.002 | 0.047 | 0.046 | 59.5 |
| tt | met3_l1000_w3 | buf_8 → a21oi_2 A1 | fall | 0.000 | 0.002 | 0.053 | 0.059 | 37.5 |
| tt | met3_l1600_w0p5 | buf_8 → a21oi_2 A1 | rise | 0.007 | 0.008 | 0.495 | 0.467 | 64.1 |
| tt | met3_l1600_w0p5 | buf_8 → a21oi_2 A1 | fall | 0.008 | 0.008 | 0.566 | 0.714 | 42.2 |
| tt | met3_l1600_w3 | buf_8 → a21oi_2 A1 | rise | 0.001 | 0.002 | 0.087 | 0.073 | 69.8 |
| tt | met3_l1600_w3 | buf_8 → a21oi_2 A1 | fall | 0.001 | 0.003 | 0.108 | 0.106 | 46.7 |
| tt | met3_l2400_w0p5 | buf_8 → a21oi_2 A1 | rise | 0.005 | 0.006 | 0.823 | 0.714 | 73.0 |
| tt | met3_l2400_w0p5 | buf_8 → a21oi_2 A1 | fall | 0.007 | 0.006 | 1.016 | 1.240 | 51.2 |
| tt | met3_l2400_w3 | buf_8 → a21oi_2 A1 | rise | 0.000 | 0.002 | 0.143 | 0.112 | 77.5 |
| tt | met3_l2400_w3 | buf_8 → a21oi_2 A1 | fall | 0.001 | 0.002 | 0.194 | 0.172 | 55.3 |
| tt | met3_l3200_w0p5 | buf_8 → a21oi_2 A1 | rise | 0.003 | 0.005 | 1.160 | 0.969 | 78.5 |
| tt | met3_l3200_w0p5 | buf_8 → a21oi_2 A1 | fall | 0.006 | 0.005 | 1.509 | 1.816 | 58.0 |
| tt | met3_l3200_w3 | buf_8 → a21oi_2 A1 | rise | 0.000 | 0.002 | 0.201 | 0.151 | 82.1 |
| tt | met3_l3200_w3 | buf_8 → a21oi_2 A1 | fall | 0.001 | 0.002 | 0.290 | 0.238 | 61.6 |
| tt | met3_l4000_w0p5 | buf_8 → a21oi_2 A1 | rise | 0.002 | 0.005 | 1.496 | 1.230 | 82.2 |
| tt | met3_l4000_w0p5 | buf_8 → a21oi_2 A1 | fall | 0.005 | 0.003 | 2.022 | 2.431 | 63.5 |
| tt | met3_l4000_w3 | buf_8 → a21oi_2 A1 | rise | 0.000 | 0.002 | 0.261 | 0.190 | 85.2 |
| tt | met3_l4000_w3 | buf_8 → a21oi_2 A1 | fall | 0.001 | 0.002 | 0.391 | 0.306 | 66.3 |
| tt | met3_l803_w0p5 | buf_8 → a21oi_2 A2 | rise | 0.002 | 0.005 | 0.204 | 0.231 | 47.3 |
| tt | met3_l803_w0p5 | buf_8 → a21oi_2 A2 | fall | 0.002 | 0.004 | 0.202 | 0.281 | 29.0 |
| tt | met3_l803_w3 | buf_8 → a21oi_2 A2 | rise | 0.000 | 0.002 | 0.036 | 0.037 | 54.1 |
| tt | met3_l803_w3 | buf_8 → a21oi_2 A2 | fall | 0.000 | 0.001 | 0.038 | 0.047 | 33.4 |
| tt | met3_l1000_w0p5 | buf_8 → a21oi_2 A2 | rise | 0.003 | 0.006 | 0.273 | 0.297 | 52.7 |
| tt | met3_l1000_w0p5 | buf_8 → a21oi_2 A2 | fall | 0.003 | 0.005 | 0.281 | 0.380 | 32.8 |
| tt | met3_l1000_w3 | buf_8 → a21oi_2 A2 | rise | 0.000 | 0.002 | 0.048 | 0.046 | 59.3 |
| tt | met3_l1000_w3 | buf_8 → a21oi_2 A2 | fall | 0.000 | 0.002 | 0.053 | 0.059 | 37.3 |
| tt | met3_l1600_w0p5 | buf_8 → a21oi_2 A2 | rise | 0.007 | 0.008 | 0.501 | 0.468 | 64.0 |
| tt | met3_l1600_w0p5 | buf_8 → a21oi_2 A2 | fall | 0.008 | 0.008 | 0.567 | 0.725 | 42.0 |
| tt | met3_l1600_w3 | buf_8 → a21oi_2 A2 | rise | 0.001 | 0.002 | 0.087 | 0.074 | 69.7 |
| tt | met3_l1600_w3 | buf_8 → a21oi_2 A2 | fall | 0.001 | 0.003 | 0.108 | 0.107 | 46.6 |
| tt | met3_l2400_w0p5 | buf_8 → a21oi_2 A2 | rise | 0.005 | 0.006 | 0.828 | 0.715 | 72.9 |
| tt | met3_l2400_w0p5 | buf_8 → a21oi_2 A2 | fall | 0.007 | 0.006 | 1.018 | 1.244 | 51.0 |
| tt | met3_l2400_w3 | buf_8 → a21oi_2 A2 | rise | 0.000 | 0.002 | 0.143 | 0.112 | 77.4 |
| tt | met3_l2400_w3 | buf_8 → a21oi_2 A2 | fall | 0.001 | 0.002 | 0.194 | 0.172 | 55.2 |
| tt | met3_l3200_w0p5 | buf_8 → a21oi_2 A2 | rise | 0.003 | 0.005 | 1.164 | 0.971 | 78.4 |
| tt | met3_l3200_w0p5 | buf_8 → a21oi_2 A2 | fall | 0.006 | 0.004 | 1.512 | 1.813 | 57.9 |
| tt | met3_l3200_w3 | buf_8 → a21oi_2 A2 | rise | 0.000 | 0.002 | 0.202 | 0.151 | 82.0 |
| tt | met3_l3200_w3 | buf_8 → a21oi_2 A2 | fall | 0.001 | 0.002 | 0.290 | 0.237 | 61.4 |
| tt | met3_l4000_w0p5 | buf_8 → a21oi_2 A2 | rise | 0.002 | 0.005 | 1.500 | 1.232 | 82.1 |
| tt | met3_l4000_w0p5 | buf_8 → a21oi_2 A2 | fall | 0.005 | 0.003 | 2.025 | 2.418 | 63.3 |
| tt | met3_l4000_w3 | buf_8 → a21oi_2 A2 | rise | 0.000 | 0.002 | 0.261 | 0.190 | 85.1 |
| tt | met3_l4000_w3 | buf_8 → a21oi_2 A2 | fall | 0.001 | 0.002 | 0.392 | 0.303 | 66.2 |
| tt | met3_l803_w0p5 | buf_8 → a21oi_2 B1 | rise | 0.002 | 0.004 | 0.206 | 0.217 | 47.8 |
| tt | met3_l803_w0p5 | buf_8 → a21oi_2 B1 | fall | 0.002 | 0.004 | 0.201 | 0.279 | 29.2 |
| tt | met3_l803_w3 | buf_8 → a21oi_2 B1 | rise | 0.000 | 0.002 | 0.036 | 0.035 | 54.5 |
| tt | met3_l803_w3 | buf_8 → a21oi_2 B1 | fall | 0.000 | 0.001 | 0.038 | 0.048 | 33.6 |
| tt | met3_l1000_w0p5 | buf_8 → a21oi_2 B1 | rise | 0.003 | 0.005 | 0.274 | 0.276 | 53.1 |
| tt | met3_l1000_w0p5 | buf_8 → a21oi_2 B1 | fall | 0.003 | 0.005 | 0.280 | 0.377 | 33.0 |
| tt | met3_l1000_w3 | buf_8 → a21oi_2 B1 | rise | 0.000 | 0.002 | 0.048 | 0.044 | 59.7 |
| tt | met3_l1000_w3 | buf_8 → a21oi_2 B1 | fall | 0.000 | 0.002 | 0.053 | 0.060 | 37.5 |
| tt | met3_l1600_w0p5 | buf_8 → a21oi_2 B1 | rise | 0.007 | 0.008 | 0.503 | 0.459 | 64.3 |
| tt | met3_l1600_w0p5 | buf_8 → a21oi_2 B1 | fall | 0.008 | 0.008 | 0.565 | 0.733 | 42.2 |
| tt | met3_l1600_w3 | buf_8 → a21oi_2 B1 | rise | 0.001 | 0.002 | 0.088 | 0.073 | 70.0 |
| tt | met3_l1600_w3 | buf_8 → a21oi_2 B1 | fall | 0.001 | 0.003 | 0.108 | 0.109 | 46.7 |
| tt | met3_l2400_w0p5 | buf_8 → a21oi_2 B1 | rise | 0.005 | 0.006 | 0.831 | 0.711 | 73.1 |
| tt | met3_l2400_w0p5 | buf_8 → a21oi_2 B1 | fall | 0.007 | 0.006 | 1.016 | 1.265 | 51.2 |
| tt | met3_l2400_w3 | buf_8 → a21oi_2 B1 | rise | 0.000 | 0.002 | 0.144 | 0.112 | 77.7 |
| tt | met3_l2400_w3 | buf_8 → a21oi_2 B1 | fall | 0.001 | 0.002 | 0.194 | 0.175 | 55.3 |
| tt | met3_l3200_w0p5 | buf_8 → a21oi_2 B1 | rise | 0.003 | 0.005 | 1.171 | 0.967 | 78.6 |
| tt | met3_l3200_w0p5 | buf_8 → a21oi_2 B1 | fall | 0.006 | 0.005 | 1.509 | 1.844 | 58.0 |
| tt | met3_l3200_w3 | buf_8 → a21oi_2 B1 | rise | 0.000 | 0.002 | 0.203 | 0.151 | 82.2 |
| tt | met3_l3200_w3 | buf_8 → a21oi_2 B1 | fall | 0.001 | 0.002 | 0.290 | 0.242 | 61.5 |
| tt | met3_l4000_w0p5 | buf_8 → a21oi_2 B1 | rise | 0.002 | 0.005 | 1.509 | 1.228 | 82.3 |
| tt | met3_l4000_w0p5 | buf_8 → a21oi_2 B1 | fall | 0.005 | 0.003 | 2.022 | 2.463 | 63.4 |
| tt | met3_l4000_w3 | buf_8 → a21oi_2 B1 | rise | 0.000 | 0.002 | 0.263 | 0.190 | 85.2 |
| tt | met3_l4000_w3 | buf_8 → a21oi_2 B1 | fall | 0.001 | 0.002 | 0.391 | 0.310 | 66.3 |
| tt | met3_l803_w0p5 | buf_8 → mux2_1 A0 | rise | 0.002 | 0.005 | 0.190 | 0.208 | 48.7 |
| tt | met3_l803_w0p5 | buf_8 → mux2_1 A0 | fall | 0.002 | 0.004 | 0.191 | 0.251 | 30.3 |
| tt | met3_l803_w3 | buf_8 → mux2_1 A0 | rise | 0.000 | 0.002 | 0.034 | 0.034 | 55.5 |
| tt | met3_l803_w3 | buf_8 → mux2_1 A0 | fall | 0.000 | 0.001 | 0.037 | 0.043 | 34.7 |
| tt | met3_l1000_w0p5 | buf_8 → mux2_1 A0 | rise | 0.003 | 0.006 | 0.257 | 0.269 | 54.0 |
| tt | met3_l1000_w0p5 | buf_8 → mux2_1 A0 | fall | 0.003 | 0.006 | 0.269 | 0.346 | 34.1 |
| tt | met3_l1000_w3 | buf_8 → mux2_1 A0 | rise | 0.000 | 0.002 | 0.046 | 0.044 | 60.6 |
| tt | met3_l1000_w3 | buf_8 → mux2_1 A0 | fall | 0.001 | 0.002 | 0.052 | 0.056 | 38.6 |
| tt | met3_l1600_w0p5 | buf_8 → mux2_1 A0 | rise | 0.007 | 0.009 | 0.482 | 0.456 | 65.1 |
| tt | met3_l1600_w0p5 | buf_8 → mux2_1 A0 | fall | 0.008 | 0.009 | 0.551 | 0.685 | 43.2 |
| tt | met3_l1600_w3 | buf_8 → mux2_1 A0 | rise | 0.001 | 0.003 | 0.085 | 0.073 | 70.8 |
| tt | met3_l1600_w3 | buf_8 → mux2_1 A0 | fall | 0.001 | 0.003 | 0.106 | 0.103 | 47.7 |
| tt | met3_l2400_w0p5 | buf_8 → mux2_1 A0 | rise | 0.005 | 0.007 | 0.808 | 0.713 | 73.8 |
| tt | met3_l2400_w0p5 | buf_8 → mux2_1 A0 | fall | 0.007 | 0.006 | 0.999 | 1.198 | 52.1 |
| tt | met3_l2400_w3 | buf_8 → mux2_1 A0 | rise | 0.000 | 0.002 | 0.141 | 0.112 | 78.3 |
| tt | met3_l2400_w3 | buf_8 → mux2_1 A0 | fall | 0.001 | 0.002 | 0.192 | 0.167 | 56.2 |
| tt | met3_l3200_w0p5 | buf_8 → mux2_1 A0 | rise | 0.003 | 0.006 | 1.144 | 0.970 | 79.2 |
| tt | met3_l3200_w0p5 | buf_8 → mux2_1 A0 | fall | 0.006 | 0.005 | 1.491 | 1.760 | 58.8 |
| tt | met3_l3200_w3 | buf_8 → mux2_1 A0 | rise | 0.000 | 0.002 | 0.199 | 0.150 | 82.7 |
| tt | met3_l3200_w3 | buf_8 → mux2_1 A0 | fall | 0.001 | 0.002 | 0.287 | 0.231 | 62.3 |
| tt | met3_l4000_w0p5 | buf_8 → mux2_1 A0 | rise | 0.002 | 0.005 | 1.479 | 1.227 | 82.8 |
| tt | met3_l4000_w0p5 | buf_8 → mux2_1 A0 | fall | 0.005 | 0.003 | 2.003 | 2.359 | 64.1 |
| tt | met3_l4000_w3 | buf_8 → mux2_1 A0 | rise | 0.000 | 0.002 | 0.258 | 0.189 | 85.7 |
| tt | met3_l4000_w3 | buf_8 → mux2_1 A0 | fall | 0.001 | 0.002 | 0.388 | 0.297 | 67.0 |
| tt | met3_l803_w0p5 | buf_8 → mux2_1 A1 | rise | 0.002 | 0.005 | 0.191 | 0.213 | 48.6 |
| tt | met3_l803_w0p5 | buf_8 → mux2_1 A1 | fall | 0.002 | 0.004 | 0.192 | 0.253 | 30.2 |
| tt | met3_l803_w3 | buf_8 → mux2_1 A1 | rise | 0.000 | 0.002 | 0.034 | 0.035 | 55.4 |
| tt | met3_l803_w3 | buf_8 → mux2_1 A1 | fall | 0.000 | 0.001 | 0.037 | 0.042 | 34.6 |
| tt | met3_l1000_w0p5 | buf_8 → mux2_1 A1 | rise | 0.003 | 0.006 | 0.258 | 0.273 | 53.9 |
| tt | met3_l1000_w0p5 | buf_8 → mux2_1 A1 | fall | 0.003 | 0.005 | 0.270 | 0.350 | 34.0 |
| tt | met3_l1000_w3 | buf_8 → mux2_1 A1 | rise | 0.000 | 0.002 | 0.046 | 0.044 | 60.5 |
| tt | met3_l1000_w3 | buf_8 → mux2_1 A1 | fall | 0.001 | 0.002 | 0.052 | 0.056 | 38.5 |
| tt | met3_l1600_w0p5 | buf_8 → mux2_1 A1 | rise | 0.007 | 0.009 | 0.483 | 0.462 | 65.0 |
| tt | met3_l1600_w0p5 | buf_8 → mux2_1 A1 | fall | 0.008 | 0.009 | 0.552 | 0.688 | 43.1 |
| tt | met3_l1600_w3 | buf_8 → mux2_1 A1 | rise | 0.001 | 0.003 | 0.085 | 0.074 | 70.7 |
| tt | met3_l1600_w3 | buf_8 → mux2_1 A1 | fall | 0.001 | 0.003 | 0.106 | 0.103 | 47.6 |
| tt | met3_l2400_w0p5 | buf_8 → mux2_1 A1 | rise | 0.005 | 0.007 | 0.809 | 0.719 | 73.7 |
| tt | met3_l2400_w0p5 | buf_8 → mux2_1 A1 | fall | 0.007 | 0.006 | 1.000 | 1.201 | 52.0 |
| tt | met3_l2400_w3 | buf_8 → mux2_1 A1 | rise | 0.000 | 0.002 | 0.141 | 0.113 | 78.2 |
| tt | met3_l2400_w3 | buf_8 → mux2_1 A1 | fall | 0.001 | 0.002 | 0.192 | 0.167 | 56.1 |
| tt | met3_l3200_w0p5 | buf_8 → mux2_1 A1 | rise | 0.003 | 0.006 | 1.145 | 0.975 | 79.1 |
| tt | met3_l3200_w0p5 | buf_8 → mux2_1 A1 | fall | 0.006 | 0.004 | 1.493 | 1.764 | 58.7 |
| tt | met3_l3200_w3 | buf_8 → mux2_1 A1 | rise | 0.000 | 0.002 | 0.199 | 0.151 | 82.7 |
| tt | met3_l3200_w3 | buf_8 → mux2_1 A1 | fall | 0.001 | 0.002 | 0.287 | 0.231 | 62.2 |
| tt | met3_l4000_w0p5 | buf_8 → mux2_1 A1 | rise | 0.002 | 0.005 | 1.481 | 1.231 | 82.8 |
| tt | met3_l4000_w0p5 | buf_8 → mux2_1 A1 | fall | 0.005 | 0.003 | 2.005 | 2.364 | 64.1 |
| tt | met3_l4000_w3 | buf_8 → mux2_1 A1 | rise | 0.000 | 0.002 | 0.259 | 0.189 | 85.6 |
| tt | met3_l4000_w3 | buf_8 → mux2_1 A1 | fall | 0.001 | 0.002 | 0.388 | 0.297 | 66.9 |
| tt | met3_l803_w0p5 | buf_8 → mux2_1 S | rise | 0.002 | 0.005 | 0.198 | 0.236 | 47.9 |
| tt | met3_l803_w0p5 | buf_8 → mux2_1 S | fall | 0.002 | 0.004 | 0.198 | 0.265 | 29.5 |
| tt | met3_l803_w3 | buf_8 → mux2_1 S | rise | 0.000 | 0.002 | 0.035 | 0.037 | 54.7 |
| tt | met3_l803_w3 | buf_8 → mux2_1 S | fall | 0.000 | 0.001 | 0.038 | 0.045 | 33.8 |
| tt | met3_l1000_w0p5 | buf_8 → mux2_1 S | rise | 0.003 | 0.006 | 0.266 | 0.296 | 53.3 |
| tt | met3_l1000_w0p5 | buf_8 → mux2_1 S | fall | 0.003 | 0.005 | 0.277 | 0.364 | 33.2 |
| tt | met3_l1000_w3 | buf_8 → mux2_1 S | rise | 0.000 | 0.002 | 0.047 | 0.046 | 59.9 |
| tt | met3_l1000_w3 | buf_8 → mux2_1 S | fall | 0.000 | 0.002 | 0.053 | 0.060 | 37.8 |
| tt | met3_l1600_w0p5 | buf_8 → mux2_1 S | rise | 0.007 | 0.008 | 0.494 | 0.477 | 64.5 |
| tt | met3_l1600_w0p5 | buf_8 → mux2_1 S | fall | 0.008 | 0.008 | 0.561 | 0.706 | 42.4 |
| tt | met3_l1600_w3 | buf_8 → mux2_1 S | rise | 0.001 | 0.002 | 0.086 | 0.075 | 70.2 |
| tt | met3_l1600_w3 | buf_8 → mux2_1 S | fall | 0.001 | 0.003 | 0.107 | 0.106 | 47.0 |
| tt | met3_l2400_w0p5 | buf_8 → mux2_1 S | rise | 0.005 | 0.006 | 0.821 | 0.726 | 73.3 |
| tt | met3_l2400_w0p5 | buf_8 → mux2_1 S | fall | 0.007 | 0.006 | 1.010 | 1.225 | 51.4 |
| tt | met3_l2400_w3 | buf_8 → mux2_1 S | rise | 0.000 | 0.002 | 0.143 | 0.113 | 77.8 |
| tt | met3_l2400_w3 | buf_8 → mux2_1 S | fall | 0.001 | 0.002 | 0.193 | 0.170 | 55.5 |
| tt | met3_l3200_w0p5 | buf_8 → mux2_1 S | rise | 0.003 | 0.005 | 1.157 | 0.980 | 78.7 |
| tt | met3_l3200_w0p5 | buf_8 → mux2_1 S | fall | 0.006 | 0.004 | 1.504 | 1.793 | 58.2 |
| tt | met3_l3200_w3 | buf_8 → mux2_1 S | rise | 0.000 | 0.002 | 0.201 | 0.151 | 82.3 |
| tt | met3_l3200_w3 | buf_8 → mux2_1 S | fall | 0.001 | 0.002 | 0.289 | 0.235 | 61.7 |
| tt | met3_l4000_w0p5 | buf_8 → mux2_1 S | rise | 0.002 | 0.005 | 1.494 | 1.236 | 82.4 |
| tt | met3_l4000_w0p5 | buf_8 → mux2_1 S | fall | 0.005 | 0.003 | 2.016 | 2.397 | 63.6 |
| tt | met3_l4000_w3 | buf_8 → mux2_1 S | rise | 0.000 | 0.002 | 0.261 | 0.190 | 85.4 |
| tt | met3_l4000_w3 | buf_8 → mux2_1 S | fall | 0.001 | 0.002 | 0.390 | 0.301 | 66.4 |
| tt | met3_l803_w0p5 | buf_8 → gpiov2 OUT | rise | 0.002 | 0.004 | 0.220 | 0.246 | 45.1 |
| tt | met3_l803_w0p5 | buf_8 → gpiov2 OUT | fall | 0.002 | 0.004 | 0.222 | 0.314 | 27.2 |
| tt | met3_l803_w3 | buf_8 → gpiov2 OUT | rise | 0.000 | 0.001 | 0.038 | 0.039 | 51.9 |
| tt | met3_l803_w3 | buf_8 → gpiov2 OUT | fall | 0.000 | 0.001 | 0.041 | 0.051 | 31.5 |
| tt | met3_l1000_w0p5 | buf_8 → gpiov2 OUT | rise | 0.003 | 0.005 | 0.291 | 0.313 | 50.5 |
| tt | met3_l1000_w0p5 | buf_8 → gpiov2 OUT | fall | 0.003 | 0.005 | 0.304 | 0.416 | 31.0 |
| tt | met3_l1000_w3 | buf_8 → gpiov2 OUT | rise | 0.000 | 0.002 | 0.050 | 0.049 | 57.2 |
| tt | met3_l1000_w3 | buf_8 → gpiov2 OUT | fall | 0.000 | 0.002 | 0.057 | 0.065 | 35.4 |
| tt | met3_l1600_w0p5 | buf_8 → gpiov2 OUT | rise | 0.006 | 0.008 | 0.523 | 0.498 | 62.1 |
| tt | met3_l1600_w0p5 | buf_8 → gpiov2 OUT | fall | 0.007 | 0.007 | 0.597 | 0.771 | 40.3 |
| tt | met3_l1600_w3 | buf_8 → gpiov2 OUT | rise | 0.001 | 0.002 | 0.090 | 0.080 | 67.9 |
| tt | met3_l1600_w3 | buf_8 → gpiov2 OUT | fall | 0.001 | 0.003 | 0.112 | 0.112 | 44.8 |
| tt | met3_l2400_w0p5 | buf_8 → gpiov2 OUT | rise | 0.004 | 0.007 | 0.855 | 0.792 | 71.2 |
| tt | met3_l2400_w0p5 | buf_8 → gpiov2 OUT | fall | 0.006 | 0.005 | 1.053 | 1.297 | 49.5 |
| tt | met3_l2400_w3 | buf_8 → gpiov2 OUT | rise | 0.000 | 0.002 | 0.147 | 0.118 | 76.0 |
| tt | met3_l2400_w3 | buf_8 → gpiov2 OUT | fall | 0.001 | 0.002 | 0.200 | 0.177 | 53.7 |
| tt | met3_l3200_w0p5 | buf_8 → gpiov2 OUT | rise | 0.003 | 0.005 | 1.193 | 1.019 | 77.0 |
| tt | met3_l3200_w0p5 | buf_8 → gpiov2 OUT | fall | 0.005 | 0.004 | 1.550 | 1.873 | 56.5 |
| tt | met3_l3200_w3 | buf_8 → gpiov2 OUT | rise | 0.000 | 0.002 | 0.206 | 0.153 | 80.8 |
| tt | met3_l3200_w3 | buf_8 → gpiov2 OUT | fall | 0.001 | 0.002 | 0.296 | 0.242 | 60.1 |
| tt | met3_l4000_w0p5 | buf_8 → gpiov2 OUT | rise | 0.002 | 0.004 | 1.531 | 1.257 | 81.0 |
| tt | met3_l4000_w0p5 | buf_8 → gpiov2 OUT | fall | 0.005 | 0.003 | 2.064 | 2.482 | 62.1 |
| tt | met3_l4000_w3 | buf_8 → gpiov2 OUT | rise | 0.000 | 0.002 | 0.266 | 0.192 | 84.0 |
| tt | met3_l4000_w3 | buf_8 → gpiov2 OUT | fall | 0.000 | 0.002 | 0.398 | 0.310 | 65.0 |
| tt | met3_l803_w0p5 | clkbuf_4 → a21oi_2 A1 | rise | 0.001 | 0.003 | 0.116 | 0.119 | 54.7 |
| tt | met3_l803_w0p5 | clkbuf_4 → a21oi_2 A1 | fall | 0.001 | 0.003 | 0.110 | 0.116 | 44.0 |
| tt | met3_l803_w3 | clkbuf_4 → a21oi_2 A1 | rise | 0.000 | 0.001 | 0.020 | 0.019 | 61.4 |
| tt | met3_l803_w3 | clkbuf_4 → a21oi_2 A1 | fall | 0.000 | 0.001 | 0.020 | 0.019 | 50.2 |
| tt | met3_l1000_w0p5 | clkbuf_4 → a21oi_2 A1 | rise | 0.001 | 0.004 | 0.155 | 0.148 | 59.8 |
| tt | met3_l1000_w0p5 | clkbuf_4 → a21oi_2 A1 | fall | 0.002 | 0.004 | 0.150 | 0.150 | 48.7 |
| tt | met3_l1000_w3 | clkbuf_4 → a21oi_2 A1 | rise | 0.000 | 0.002 | 0.027 | 0.023 | 66.3 |
| tt | met3_l1000_w3 | clkbuf_4 → a21oi_2 A1 | fall | 0.000 | 0.002 | 0.027 | 0.024 | 55.0 |
| tt | met3_l1600_w0p5 | clkbuf_4 → a21oi_2 A1 | rise | 0.003 | 0.006 | 0.282 | 0.238 | 70.2 |
| tt | met3_l1600_w0p5 | clkbuf_4 → a21oi_2 A1 | fall | 0.004 | 0.006 | 0.288 | 0.257 | 59.2 |
| tt | met3_l1600_w3 | clkbuf_4 → a21oi_2 A1 | rise | 0.000 | 0.002 | 0.049 | 0.038 | 75.6 |
| tt | met3_l1600_w3 | clkbuf_4 → a21oi_2 A1 | fall | 0.000 | 0.002 | 0.051 | 0.039 | 65.2 |
| tt | met3_l2400_w0p5 | clkbuf_4 → a21oi_2 A1 | rise | 0.001 | 0.005 | 0.459 | 0.361 | 77.9 |
| tt | met3_l2400_w0p5 | clkbuf_4 → a21oi_2 A1 | fall | 0.003 | 0.005 | 0.489 | 0.393 | 68.0 |
| tt | met3_l2400_w3 | clkbuf_4 → a21oi_2 A1 | rise | 0.001 | 0.002 | 0.078 | 0.057 | 82.2 |
| tt | met3_l2400_w3 | clkbuf_4 → a21oi_2 A1 | fall | 0.000 | 0.002 | 0.087 | 0.059 | 73.2 |
| tt | met3_l3200_w0p5 | clkbuf_4 → a21oi_2 A1 | rise | 0.001 | 0.004 | 0.639 | 0.485 | 82.5 |
| tt | met3_l3200_w0p5 | clkbuf_4 → a21oi_2 A1 | fall | 0.002 | 0.004 | 0.699 | 0.538 | 73.8 |
| tt | met3_l3200_w3 | clkbuf_4 → a21oi_2 A1 | rise | 0.001 | 0.002 | 0.109 | 0.076 | 86.0 |
| tt | met3_l3200_w3 | clkbuf_4 → a21oi_2 A1 | fall | 0.000 | 0.002 | 0.123 | 0.078 | 78.3 |
| tt | met3_l4000_w0p5 | clkbuf_4 → a21oi_2 A1 | rise | 0.000 | 0.004 | 0.819 | 0.611 | 85.6 |
| tt | met3_l4000_w0p5 | clkbuf_4 → a21oi_2 A1 | fall | 0.001 | 0.004 | 0.912 | 0.680 | 77.9 |
| tt | met3_l4000_w3 | clkbuf_4 → a21oi_2 A1 | rise | 0.001 | 0.002 | 0.139 | 0.096 | 88.5 |
| tt | met3_l4000_w3 | clkbuf_4 → a21oi_2 A1 | fall | 0.001 | 0.002 | 0.160 | 0.097 | 81.8 |
| tt | met3_l803_w0p5 | clkbuf_4 → a21oi_2 A2 | rise | 0.001 | 0.003 | 0.118 | 0.120 | 54.4 |
| tt | met3_l803_w0p5 | clkbuf_4 → a21oi_2 A2 | fall | 0.001 | 0.003 | 0.111 | 0.117 | 43.6 |
| tt | met3_l803_w3 | clkbuf_4 → a21oi_2 A2 | rise | 0.000 | 0.001 | 0.021 | 0.019 | 61.2 |
| tt | met3_l803_w3 | clkbuf_4 → a21oi_2 A2 | fall | 0.000 | 0.001 | 0.020 | 0.019 | 49.9 |
| tt | met3_l1000_w0p5 | clkbuf_4 → a21oi_2 A2 | rise | 0.001 | 0.004 | 0.157 | 0.148 | 59.6 |
| tt | met3_l1000_w0p5 | clkbuf_4 → a21oi_2 A2 | fall | 0.002 | 0.004 | 0.151 | 0.149 | 48.4 |
| tt | met3_l1000_w3 | clkbuf_4 → a21oi_2 A2 | rise | 0.000 | 0.002 | 0.027 | 0.024 | 66.1 |
| tt | met3_l1000_w3 | clkbuf_4 → a21oi_2 A2 | fall | 0.000 | 0.001 | 0.027 | 0.024 | 54.7 |
| tt | met3_l1600_w0p5 | clkbuf_4 → a21oi_2 A2 | rise | 0.003 | 0.006 | 0.283 | 0.239 | 70.0 |
| tt | met3_l1600_w0p5 | clkbuf_4 → a21oi_2 A2 | fall | 0.004 | 0.006 | 0.289 | 0.250 | 58.9 |
| tt | met3_l1600_w3 | clkbuf_4 → a21oi_2 A2 | rise | 0.000 | 0.002 | 0.049 | 0.038 | 75.4 |
| tt | met3_l1600_w3 | clkbuf_4 → a21oi_2 A2 | fall | 0.000 | 0.002 | 0.052 | 0.039 | 64.9 |
| tt | met3_l2400_w0p5 | clkbuf_4 → a21oi_2 A2 | rise | 0.001 | 0.005 | 0.462 | 0.362 | 77.7 |
| tt | met3_l2400_w0p5 | clkbuf_4 → a21oi_2 A2 | fall | 0.003 | 0.005 | 0.490 | 0.390 | 67.8 |
| tt | met3_l2400_w3 | clkbuf_4 → a21oi_2 A2 | rise | 0.001 | 0.002 | 0.079 | 0.057 | 82.1 |
| tt | met3_l2400_w3 | clkbuf_4 → a21oi_2 A2 | fall | 0.000 | 0.002 | 0.087 | 0.059 | 73.1 |
| tt | met3_l3200_w0p5 | clkbuf_4 → a21oi_2 A2 | rise | 0.001 | 0.004 | 0.642 | 0.486 | 82.4 |
| tt | met3_l3200_w0p5 | clkbuf_4 → a21oi_2 A2 | fall | 0.002 | 0.004 | 0.700 | 0.532 | 73.6 |
| tt | met3_l3200_w3 | clkbuf_4 → a21oi_2 A2 | rise | 0.001 | 0.002 | 0.109 | 0.076 | 85.9 |
| tt | met3_l3200_w3 | clkbuf_4 → a21oi_2 A2 | fall | 0.000 | 0.002 | 0.123 | 0.079 | 78.1 |
| tt | met3_l4000_w0p5 | clkbuf_4 → a21oi_2 A2 | rise | 0.000 | 0.004 | 0.821 | 0.612 | 85.5 |
| tt | met3_l4000_w0p5 | clkbuf_4 → a21oi_2 A2 | fall | 0.001 | 0.004 | 0.913 | 0.685 | 77.8 |
| tt | met3_l4000_w3 | clkbuf_4 → a21oi_2 A2 | rise | 0.001 | 0.002 | 0.139 | 0.096 | 88.4 |
| tt | met3_l4000_w3 | clkbuf_4 → a21oi_2 A2 | fall | 0.001 | 0.002 | 0.160 | 0.098 | 81.6 |
| tt | met3_l803_w0p5 | clkbuf_4 → a21oi_2 B1 | rise | 0.001 | 0.003 | 0.119 | 0.116 | 54.9 |
| tt | met3_l803_w0p5 | clkbuf_4 → a21oi_2 B1 | fall | 0.001 | 0.003 | 0.110 | 0.123 | 43.9 |
| tt | met3_l803_w3 | clkbuf_4 → a21oi_2 B1 | rise | 0.000 | 0.001 | 0.021 | 0.018 | 61.6 |
| tt | met3_l803_w3 | clkbuf_4 → a21oi_2 B1 | fall | 0.000 | 0.001 | 0.020 | 0.020 | 50.1 |
| tt | met3_l1000_w0p5 | clkbuf_4 → a21oi_2 B1 | rise | 0.001 | 0.004 | 0.158 | 0.146 | 60.0 |
| tt | met3_l1000_w0p5 | clkbuf_4 → a21oi_2 B1 | fall | 0.002 | 0.004 | 0.150 | 0.158 | 48.7 |
| tt | met3_l1000_w3 | clkbuf_4 → a21oi_2 B1 | rise | 0.000 | 0.002 | 0.028 | 0.023 | 66.5 |
| tt | met3_l1000_w3 | clkbuf_4 → a21oi_2 B1 | fall | 0.000 | 0.002 | 0.027 | 0.025 | 54.9 |
| tt | met3_l1600_w0p5 | clkbuf_4 → a21oi_2 B1 | rise | 0.003 | 0.006 | 0.287 | 0.237 | 70.3 |
| tt | met3_l1600_w0p5 | clkbuf_4 → a21oi_2 B1 | fall | 0.004 | 0.006 | 0.288 | 0.267 | 59.1 |
| tt | met3_l1600_w3 | clkbuf_4 → a21oi_2 B1 | rise | 0.000 | 0.002 | 0.050 | 0.038 | 75.7 |
| tt | met3_l1600_w3 | clkbuf_4 → a21oi_2 B1 | fall | 0.000 | 0.002 | 0.051 | 0.040 | 65.1 |
| tt | met3_l2400_w0p5 | clkbuf_4 → a21oi_2 B1 | rise | 0.001 | 0.005 | 0.468 | 0.360 | 78.0 |
| tt | met3_l2400_w0p5 | clkbuf_4 → a21oi_2 B1 | fall | 0.003 | 0.005 | 0.489 | 0.392 | 68.0 |
| tt | met3_l2400_w3 | clkbuf_4 → a21oi_2 B1 | rise | 0.001 | 0.002 | 0.080 | 0.057 | 82.3 |
| tt | met3_l2400_w3 | clkbuf_4 → a21oi_2 B1 | fall | 0.000 | 0.002 | 0.087 | 0.058 | 73.2 |
| tt | met3_l3200_w0p5 | clkbuf_4 → a21oi_2 B1 | rise | 0.001 | 0.004 | 0.650 | 0.485 | 82.6 |
| tt | met3_l3200_w0p5 | clkbuf_4 → a21oi_2 B1 | fall | 0.002 | 0.004 | 0.699 | 0.525 | 73.8 |
| tt | met3_l3200_w3 | clkbuf_4 → a21oi_2 B1 | rise | 0.001 | 0.002 | 0.110 | 0.076 | 86.1 |
| tt | met3_l3200_w3 | clkbuf_4 → a21oi_2 B1 | fall | 0.000 | 0.002 | 0.123 | 0.077 | 78.3 |
| tt | met3_l4000_w0p5 | clkbuf_4 → a21oi_2 B1 | rise | 0.000 | 0.004 | 0.832 | 0.611 | 85.6 |
| tt | met3_l4000_w0p5 | clkbuf_4 → a21oi_2 B1 | fall | 0.001 | 0.004 | 0.912 | 0.668 | 77.9 |
| tt | met3_l4000_w3 | clkbuf_4 → a21oi_2 B1 | rise | 0.001 | 0.002 | 0.141 | 0.096 | 88.5 |
| tt | met3_l4000_w3 | clkbuf_4 → a21oi_2 B1 | fall | 0.001 | 0.002 | 0.160 | 0.097 | 81.7 |
| tt | met3_l803_w0p5 | clkbuf_4 → mux2_1 A0 | rise | 0.001 | 0.004 | 0.110 | 0.115 | 56.8 |
| tt | met3_l803_w0p5 | clkbuf_4 → mux2_1 A0 | fall | 0.001 | 0.003 | 0.105 | 0.104 | 45.9 |
| tt | met3_l803_w3 | clkbuf_4 → mux2_1 A0 | rise | 0.000 | 0.001 | 0.020 | 0.019 | 63.4 |
| tt | met3_l803_w3 | clkbuf_4 → mux2_1 A0 | fall | 0.000 | 0.001 | 0.019 | 0.017 | 52.0 |
| tt | met3_l1000_w0p5 | clkbuf_4 → mux2_1 A0 | rise | 0.001 | 0.004 | 0.148 | 0.145 | 61.8 |
| tt | met3_l1000_w0p5 | clkbuf_4 → mux2_1 A0 | fall | 0.002 | 0.004 | 0.144 | 0.135 | 50.5 |
| tt | met3_l1000_w3 | clkbuf_4 → mux2_1 A0 | rise | 0.000 | 0.002 | 0.026 | 0.024 | 68.0 |
| tt | met3_l1000_w3 | clkbuf_4 → mux2_1 A0 | fall | 0.000 | 0.002 | 0.026 | 0.022 | 56.6 |
| tt | met3_l1600_w0p5 | clkbuf_4 → mux2_1 A0 | rise | 0.003 | 0.006 | 0.274 | 0.239 | 71.8 |
| tt | met3_l1600_w0p5 | clkbuf_4 → mux2_1 A0 | fall | 0.004 | 0.006 | 0.281 | 0.233 | 60.7 |
| tt | met3_l1600_w3 | clkbuf_4 → mux2_1 A0 | rise | 0.000 | 0.002 | 0.047 | 0.038 | 77.0 |
| tt | met3_l1600_w3 | clkbuf_4 → mux2_1 A0 | fall | 0.000 | 0.002 | 0.051 | 0.037 | 66.5 |
| tt | met3_l2400_w0p5 | clkbuf_4 → mux2_1 A0 | rise | 0.001 | 0.005 | 0.450 | 0.359 | 79.1 |
| tt | met3_l2400_w0p5 | clkbuf_4 → mux2_1 A0 | fall | 0.003 | 0.005 | 0.481 | 0.367 | 69.3 |
| tt | met3_l2400_w3 | clkbuf_4 → mux2_1 A0 | rise | 0.001 | 0.002 | 0.077 | 0.057 | 83.2 |
| tt | met3_l2400_w3 | clkbuf_4 → mux2_1 A0 | fall | 0.000 | 0.002 | 0.085 | 0.056 | 74.3 |
| tt | met3_l3200_w0p5 | clkbuf_4 → mux2_1 A0 | rise | 0.001 | 0.004 | 0.629 | 0.483 | 83.5 |
| tt | met3_l3200_w0p5 | clkbuf_4 → mux2_1 A0 | fall | 0.002 | 0.004 | 0.691 | 0.508 | 74.9 |
| tt | met3_l3200_w3 | clkbuf_4 → mux2_1 A0 | rise | 0.001 | 0.002 | 0.107 | 0.076 | 86.8 |
| tt | met3_l3200_w3 | clkbuf_4 → mux2_1 A0 | fall | 0.000 | 0.002 | 0.122 | 0.076 | 79.2 |
| tt | met3_l4000_w0p5 | clkbuf_4 → mux2_1 A0 | rise | 0.000 | 0.004 | 0.809 | 0.608 | 86.4 |
| tt | met3_l4000_w0p5 | clkbuf_4 → mux2_1 A0 | fall | 0.001 | 0.004 | 0.903 | 0.655 | 78.8 |
| tt | met3_l4000_w3 | clkbuf_4 → mux2_1 A0 | rise | 0.001 | 0.002 | 0.138 | 0.095 | 89.2 |
| tt | met3_l4000_w3 | clkbuf_4 → mux2_1 A0 | fall | 0.001 | 0.002 | 0.159 | 0.096 | 82.5 |
| tt | met3_l803_w0p5 | clkbuf_4 → mux2_1 A1 | rise | 0.001 | 0.004 | 0.110 | 0.118 | 56.6 |
| tt | met3_l803_w0p5 | clkbuf_4 → mux2_1 A1 | fall | 0.001 | 0.003 | 0.105 | 0.105 | 45.7 |
| tt | met3_l803_w3 | clkbuf_4 → mux2_1 A1 | rise | 0.000 | 0.001 | 0.020 | 0.019 | 63.2 |
| tt | met3_l803_w3 | clkbuf_4 → mux2_1 A1 | fall | 0.000 | 0.001 | 0.019 | 0.017 | 51.7 |
| tt | met3_l1000_w0p5 | clkbuf_4 → mux2_1 A1 | rise | 0.001 | 0.004 | 0.149 | 0.148 | 61.6 |
| tt | met3_l1000_w0p5 | clkbuf_4 → mux2_1 A1 | fall | 0.002 | 0.004 | 0.145 | 0.136 | 50.3 |
| tt | met3_l1000_w3 | clkbuf_4 → mux2_1 A1 | rise | 0.000 | 0.002 | 0.026 | 0.024 | 67.9 |
| tt | met3_l1000_w3 | clkbuf_4 → mux2_1 A1 | fall | 0.000 | 0.002 | 0.027 | 0.022 | 56.4 |
| tt | met3_l1600_w0p5 | clkbuf_4 → mux2_1 A1 | rise | 0.003 | 0.006 | 0.274 | 0.241 | 71.6 |
| tt | met3_l1600_w0p5 | clkbuf_4 → mux2_1 A1 | fall | 0.004 | 0.006 | 0.281 | 0.234 | 60.5 |
| tt | met3_l1600_w3 | clkbuf_4 → mux2_1 A1 | rise | 0.000 | 0.002 | 0.048 | 0.038 | 76.9 |
| tt | met3_l1600_w3 | clkbuf_4 → mux2_1 A1 | fall | 0.000 | 0.002 | 0.051 | 0.037 | 66.4 |
| tt | met3_l2400_w0p5 | clkbuf_4 → mux2_1 A1 | rise | 0.001 | 0.005 | 0.451 | 0.360 | 79.0 |
| tt | met3_l2400_w0p5 | clkbuf_4 → mux2_1 A1 | fall | 0.003 | 0.005 | 0.482 | 0.369 | 69.1 |
| tt | met3_l2400_w3 | clkbuf_4 → mux2_1 A1 | rise | 0.001 | 0.002 | 0.077 | 0.057 | 83.1 |
| tt | met3_l2400_w3 | clkbuf_4 → mux2_1 A1 | fall | 0.000 | 0.002 | 0.086 | 0.056 | 74.2 |
| tt | met3_l3200_w0p5 | clkbuf_4 → mux2_1 A1 | rise | 0.001 | 0.004 | 0.631 | 0.484 | 83.4 |
| tt | met3_l3200_w0p5 | clkbuf_4 → mux2_1 A1 | fall | 0.002 | 0.004 | 0.692 | 0.510 | 74.7 |
| tt | met3_l3200_w3 | clkbuf_4 → mux2_1 A1 | rise | 0.001 | 0.002 | 0.108 | 0.076 | 86.8 |
| tt | met3_l3200_w3 | clkbuf_4 → mux2_1 A1 | fall | 0.000 | 0.002 | 0.122 | 0.076 | 79.1 |
| tt | met3_l4000_w0p5 | clkbuf_4 → mux2_1 A1 | rise | 0.000 | 0.004 | 0.810 | 0.609 | 86.3 |
| tt | met3_l4000_w0p5 | clkbuf_4 → mux2_1 A1 | fall | 0.001 | 0.004 | 0.904 | 0.657 | 78.7 |
| tt | met3_l4000_w3 | clkbuf_4 → mux2_1 A1 | rise | 0.001 | 0.002 | 0.138 | 0.095 | 89.1 |
| tt | met3_l4000_w3 | clkbuf_4 → mux2_1 A1 | fall | 0.001 | 0.002 | 0.159 | 0.096 | 82.4 |
| tt | met3_l803_w0p5 | clkbuf_4 → mux2_1 S | rise | 0.001 | 0.003 | 0.115 | 0.124 | 55.4 |
| tt | met3_l803_w0p5 | clkbuf_4 → mux2_1 S | fall | 0.001 | 0.003 | 0.108 | 0.111 | 44.3 |
| tt | met3_l803_w3 | clkbuf_4 → mux2_1 S | rise | 0.000 | 0.001 | 0.020 | 0.019 | 62.1 |
| tt | met3_l803_w3 | clkbuf_4 → mux2_1 S | fall | 0.000 | 0.001 | 0.020 | 0.018 | 50.5 |
| tt | met3_l1000_w0p5 | clkbuf_4 → mux2_1 S | rise | 0.001 | 0.004 | 0.154 | 0.154 | 60.5 |
| tt | met3_l1000_w0p5 | clkbuf_4 → mux2_1 S | fall | 0.002 | 0.004 | 0.148 | 0.143 | 49.1 |
| tt | met3_l1000_w3 | clkbuf_4 → mux2_1 S | rise | 0.000 | 0.002 | 0.027 | 0.024 | 66.9 |
| tt | met3_l1000_w3 | clkbuf_4 → mux2_1 S | fall | 0.000 | 0.002 | 0.027 | 0.023 | 55.3 |
| tt | met3_l1600_w0p5 | clkbuf_4 → mux2_1 S | rise | 0.003 | 0.006 | 0.280 | 0.243 | 70.7 |
| tt | met3_l1600_w0p5 | clkbuf_4 → mux2_1 S | fall | 0.004 | 0.006 | 0.285 | 0.244 | 59.5 |
| tt | met3_l1600_w3 | clkbuf_4 → mux2_1 S | rise | 0.000 | 0.002 | 0.048 | 0.038 | 76.1 |
| tt | met3_l1600_w3 | clkbuf_4 → mux2_1 S | fall | 0.000 | 0.002 | 0.051 | 0.038 | 65.4 |
| tt | met3_l2400_w0p5 | clkbuf_4 → mux2_1 S | rise | 0.001 | 0.005 | 0.458 | 0.363 | 78.3 |
| tt | met3_l2400_w0p5 | clkbuf_4 → mux2_1 S | fall | 0.003 | 0.005 | 0.486 | 0.383 | 68.3 |
| tt | met3_l2400_w3 | clkbuf_4 → mux2_1 S | rise | 0.001 | 0.002 | 0.078 | 0.057 | 82.6 |
| tt | met3_l2400_w3 | clkbuf_4 → mux2_1 S | fall | 0.000 | 0.002 | 0.086 | 0.058 | 73.5 |
| tt | met3_l3200_w0p5 | clkbuf_4 → mux2_1 S | rise | 0.001 | 0.004 | 0.639 | 0.487 | 82.9 |
| tt | met3_l3200_w0p5 | clkbuf_4 → mux2_1 S | fall | 0.002 | 0.004 | 0.696 | 0.527 | 74.0 |
| tt | met3_l3200_w3 | clkbuf_4 → mux2_1 S | rise | 0.001 | 0.002 | 0.109 | 0.076 | 86.3 |
| tt | met3_l3200_w3 | clkbuf_4 → mux2_1 S | fall | 0.000 | 0.002 | 0.123 | 0.078 | 78.5 |
| tt | met3_l4000_w0p5 | clkbuf_4 → mux2_1 S | rise | 0.000 | 0.004 | 0.820 | 0.613 | 85.9 |
| tt | met3_l4000_w0p5 | clkbuf_4 → mux2_1 S | fall | 0.001 | 0.004 | 0.909 | 0.677 | 78.1 |
| tt | met3_l4000_w3 | clkbuf_4 → mux2_1 S | rise | 0.001 | 0.002 | 0.139 | 0.096 | 88.7 |
| tt | met3_l4000_w3 | clkbuf_4 → mux2_1 S | fall | 0.001 | 0.002 | 0.160 | 0.098 | 81.9 |
| tt | met3_l803_w0p5 | clkbuf_4 → gpiov2 OUT | rise | 0.000 | 0.003 | 0.128 | 0.135 | 51.1 |
| tt | met3_l803_w0p5 | clkbuf_4 → gpiov2 OUT | fall | 0.001 | 0.003 | 0.121 | 0.129 | 40.7 |
| tt | met3_l803_w3 | clkbuf_4 → gpiov2 OUT | rise | 0.000 | 0.001 | 0.022 | 0.023 | 58.1 |
| tt | met3_l803_w3 | clkbuf_4 → gpiov2 OUT | fall | 0.000 | 0.001 | 0.022 | 0.020 | 47.1 |
| tt | met3_l1000_w0p5 | clkbuf_4 → gpiov2 OUT | rise | 0.001 | 0.004 | 0.168 | 0.172 | 56.4 |
| tt | met3_l1000_w0p5 | clkbuf_4 → gpiov2 OUT | fall | 0.001 | 0.004 | 0.162 | 0.162 | 45.6 |
| tt | met3_l1000_w3 | clkbuf_4 → gpiov2 OUT | rise | 0.000 | 0.001 | 0.029 | 0.027 | 63.2 |
| tt | met3_l1000_w3 | clkbuf_4 → gpiov2 OUT | fall | 0.000 | 0.001 | 0.029 | 0.025 | 52.1 |
| tt | met3_l1600_w0p5 | clkbuf_4 → gpiov2 OUT | rise | 0.002 | 0.005 | 0.297 | 0.260 | 67.4 |
| tt | met3_l1600_w0p5 | clkbuf_4 → gpiov2 OUT | fall | 0.004 | 0.005 | 0.303 | 0.265 | 56.5 |
| tt | met3_l1600_w3 | clkbuf_4 → gpiov2 OUT | rise | 0.000 | 0.002 | 0.051 | 0.039 | 73.1 |
| tt | met3_l1600_w3 | clkbuf_4 → gpiov2 OUT | fall | 0.000 | 0.002 | 0.054 | 0.041 | 62.7 |
| tt | met3_l2400_w0p5 | clkbuf_4 → gpiov2 OUT | rise | 0.001 | 0.004 | 0.477 | 0.372 | 75.6 |
| tt | met3_l2400_w0p5 | clkbuf_4 → gpiov2 OUT | fall | 0.003 | 0.005 | 0.506 | 0.409 | 65.8 |
| tt | met3_l2400_w3 | clkbuf_4 → gpiov2 OUT | rise | 0.001 | 0.002 | 0.081 | 0.058 | 80.3 |
| tt | met3_l2400_w3 | clkbuf_4 → gpiov2 OUT | fall | 0.000 | 0.002 | 0.089 | 0.061 | 71.3 |
| tt | met3_l3200_w0p5 | clkbuf_4 → gpiov2 OUT | rise | 0.001 | 0.004 | 0.659 | 0.496 | 80.6 |
| tt | met3_l3200_w0p5 | clkbuf_4 → gpiov2 OUT | fall | 0.002 | 0.004 | 0.717 | 0.551 | 71.9 |
| tt | met3_l3200_w3 | clkbuf_4 → gpiov2 OUT | rise | 0.001 | 0.002 | 0.111 | 0.077 | 84.4 |
| tt | met3_l3200_w3 | clkbuf_4 → gpiov2 OUT | fall | 0.000 | 0.002 | 0.125 | 0.080 | 76.6 |
| tt | met3_l4000_w0p5 | clkbuf_4 → gpiov2 OUT | rise | 0.000 | 0.004 | 0.839 | 0.621 | 84.0 |
| tt | met3_l4000_w0p5 | clkbuf_4 → gpiov2 OUT | fall | 0.001 | 0.004 | 0.930 | 0.698 | 76.3 |
| tt | met3_l4000_w3 | clkbuf_4 → gpiov2 OUT | rise | 0.001 | 0.002 | 0.142 | 0.097 | 87.1 |
| tt | met3_l4000_w3 | clkbuf_4 → gpiov2 OUT | fall | 0.001 | 0.002 | 0.163 | 0.100 | 80.3 |
| tt | met3_l803_w0p5 | dlygate4sd3_1 → a21oi_2 A1 | rise | 0.001 | 0.002 | 0.025 | 0.030 | 46.6 |
| tt | met3_l803_w0p5 | dlygate4sd3_1 → a21oi_2 A1 | fall | 0.000 | 0.002 | 0.030 | 0.043 | 31.6 |
| tt | met3_l803_w3 | dlygate4sd3_1 → a21oi_2 A1 | rise | 0.001 | 0.001 | 0.004 | 0.005 | 54.0 |
| tt | met3_l803_w3 | dlygate4sd3_1 → a21oi_2 A1 | fall | 0.000 | 0.001 | 0.006 | 0.007 | 37.3 |
| tt | met3_l1000_w0p5 | dlygate4sd3_1 → a21oi_2 A1 | rise | 0.001 | 0.003 | 0.034 | 0.037 | 52.1 |
| tt | met3_l1000_w0p5 | dlygate4sd3_1 → a21oi_2 A1 | fall | 0.000 | 0.003 | 0.042 | 0.056 | 35.7 |
| tt | met3_l1000_w3 | dlygate4sd3_1 → a21oi_2 A1 | rise | 0.001 | 0.001 | 0.006 | 0.006 | 59.3 |
| tt | met3_l1000_w3 | dlygate4sd3_1 → a21oi_2 A1 | fall | 0.000 | 0.001 | 0.008 | 0.009 | 41.8 |
| tt | met3_l1600_w0p5 | dlygate4sd3_1 → a21oi_2 A1 | rise | 0.001 | 0.003 | 0.064 | 0.060 | 63.4 |
| tt | met3_l1600_w0p5 | dlygate4sd3_1 → a21oi_2 A1 | fall | 0.001 | 0.004 | 0.087 | 0.092 | 45.6 |
| tt | met3_l1600_w3 | dlygate4sd3_1 → a21oi_2 A1 | rise | 0.001 | 0.002 | 0.011 | 0.010 | 69.9 |
| tt | met3_l1600_w3 | dlygate4sd3_1 → a21oi_2 A1 | fall | 0.000 | 0.002 | 0.016 | 0.015 | 52.2 |
| tt | met3_l2400_w0p5 | dlygate4sd3_1 → a21oi_2 A1 | rise | 0.001 | 0.003 | 0.108 | 0.091 | 72.2 |
| tt | met3_l2400_w0p5 | dlygate4sd3_1 → a21oi_2 A1 | fall | 0.000 | 0.003 | 0.158 | 0.141 | 54.9 |
| tt | met3_l2400_w3 | dlygate4sd3_1 → a21oi_2 A1 | rise | 0.001 | 0.002 | 0.019 | 0.014 | 77.7 |
| tt | met3_l2400_w3 | dlygate4sd3_1 → a21oi_2 A1 | fall | 0.001 | 0.002 | 0.029 | 0.022 | 61.4 |
| tt | met3_l3200_w0p5 | dlygate4sd3_1 → a21oi_2 A1 | rise | 0.001 | 0.003 | 0.154 | 0.122 | 77.6 |
| tt | met3_l3200_w0p5 | dlygate4sd3_1 → a21oi_2 A1 | fall | 0.000 | 0.003 | 0.236 | 0.191 | 61.5 |
| tt | met3_l3200_w3 | dlygate4sd3_1 → a21oi_2 A1 | rise | 0.001 | 0.002 | 0.026 | 0.019 | 82.2 |
| tt | met3_l3200_w3 | dlygate4sd3_1 → a21oi_2 A1 | fall | 0.001 | 0.002 | 0.042 | 0.030 | 67.6 |
| tt | met3_l4000_w0p5 | dlygate4sd3_1 → a21oi_2 A1 | rise | 0.002 | 0.003 | 0.200 | 0.152 | 81.2 |
| tt | met3_l4000_w0p5 | dlygate4sd3_1 → a21oi_2 A1 | fall | 0.001 | 0.003 | 0.318 | 0.242 | 66.4 |
| tt | met3_l4000_w3 | dlygate4sd3_1 → a21oi_2 A1 | rise | 0.001 | 0.001 | 0.034 | 0.024 | 85.3 |
| tt | met3_l4000_w3 | dlygate4sd3_1 → a21oi_2 A1 | fall | 0.001 | 0.002 | 0.056 | 0.037 | 72.1 |
| tt | met3_l803_w0p5 | dlygate4sd3_1 → a21oi_2 A2 | rise | 0.001 | 0.002 | 0.026 | 0.031 | 46.7 |
| tt | met3_l803_w0p5 | dlygate4sd3_1 → a21oi_2 A2 | fall | 0.000 | 0.002 | 0.030 | 0.048 | 31.4 |
| tt | met3_l803_w3 | dlygate4sd3_1 → a21oi_2 A2 | rise | 0.001 | 0.001 | 0.005 | 0.005 | 54.0 |
| tt | met3_l803_w3 | dlygate4sd3_1 → a21oi_2 A2 | fall | 0.000 | 0.001 | 0.006 | 0.008 | 37.1 |
| tt | met3_l1000_w0p5 | dlygate4sd3_1 → a21oi_2 A2 | rise | 0.001 | 0.003 | 0.035 | 0.038 | 52.0 |
| tt | met3_l1000_w0p5 | dlygate4sd3_1 → a21oi_2 A2 | fall | 0.000 | 0.003 | 0.043 | 0.061 | 35.6 |
| tt | met3_l1000_w3 | dlygate4sd3_1 → a21oi_2 A2 | rise | 0.001 | 0.001 | 0.006 | 0.006 | 59.3 |
| tt | met3_l1000_w3 | dlygate4sd3_1 → a21oi_2 A2 | fall | 0.000 | 0.001 | 0.008 | 0.010 | 41.6 |
| tt | met3_l1600_w0p5 | dlygate4sd3_1 → a21oi_2 A2 | rise | 0.001 | 0.003 | 0.066 | 0.061 | 63.3 |
| tt | met3_l1600_w0p5 | dlygate4sd3_1 → a21oi_2 A2 | fall | 0.001 | 0.004 | 0.088 | 0.101 | 45.5 |
| tt | met3_l1600_w3 | dlygate4sd3_1 → a21oi_2 A2 | rise | 0.001 | 0.002 | 0.012 | 0.010 | 69.9 |
| tt | met3_l1600_w3 | dlygate4sd3_1 → a21oi_2 A2 | fall | 0.000 | 0.002 | 0.016 | 0.015 | 52.0 |
| tt | met3_l2400_w0p5 | dlygate4sd3_1 → a21oi_2 A2 | rise | 0.001 | 0.003 | 0.111 | 0.091 | 72.1 |
| tt | met3_l2400_w0p5 | dlygate4sd3_1 → a21oi_2 A2 | fall | 0.000 | 0.003 | 0.158 | 0.146 | 54.7 |
| tt | met3_l2400_w3 | dlygate4sd3_1 → a21oi_2 A2 | rise | 0.001 | 0.002 | 0.019 | 0.014 | 77.6 |
| tt | met3_l2400_w3 | dlygate4sd3_1 → a21oi_2 A2 | fall | 0.001 | 0.002 | 0.029 | 0.022 | 61.3 |
| tt | met3_l3200_w0p5 | dlygate4sd3_1 → a21oi_2 A2 | rise | 0.001 | 0.003 | 0.157 | 0.121 | 77.5 |
| tt | met3_l3200_w0p5 | dlygate4sd3_1 → a21oi_2 A2 | fall | 0.000 | 0.003 | 0.236 | 0.193 | 61.4 |
| tt | met3_l3200_w3 | dlygate4sd3_1 → a21oi_2 A2 | rise | 0.001 | 0.002 | 0.027 | 0.019 | 82.2 |
| tt | met3_l3200_w3 | dlygate4sd3_1 → a21oi_2 A2 | fall | 0.001 | 0.002 | 0.042 | 0.030 | 67.5 |
| tt | met3_l4000_w0p5 | dlygate4sd3_1 → a21oi_2 A2 | rise | 0.002 | 0.003 | 0.205 | 0.152 | 81.2 |
| tt | met3_l4000_w0p5 | dlygate4sd3_1 → a21oi_2 A2 | fall | 0.001 | 0.003 | 0.319 | 0.243 | 66.3 |
| tt | met3_l4000_w3 | dlygate4sd3_1 → a21oi_2 A2 | rise | 0.001 | 0.001 | 0.034 | 0.024 | 85.2 |
| tt | met3_l4000_w3 | dlygate4sd3_1 → a21oi_2 A2 | fall | 0.001 | 0.002 | 0.056 | 0.037 | 72.0 |
| tt | met3_l803_w0p5 | dlygate4sd3_1 → a21oi_2 B1 | rise | 0.001 | 0.002 | 0.027 | 0.030 | 46.9 |
| tt | met3_l803_w0p5 | dlygate4sd3_1 → a21oi_2 B1 | fall | 0.000 | 0.002 | 0.030 | 0.050 | 31.6 |
| tt | met3_l803_w3 | dlygate4sd3_1 → a21oi_2 B1 | rise | 0.001 | 0.001 | 0.005 | 0.005 | 54.2 |
| tt | met3_l803_w3 | dlygate4sd3_1 → a21oi_2 B1 | fall | 0.000 | 0.001 | 0.006 | 0.008 | 37.3 |
| tt | met3_l1000_w0p5 | dlygate4sd3_1 → a21oi_2 B1 | rise | 0.001 | 0.003 | 0.037 | 0.038 | 52.3 |
| tt | met3_l1000_w0p5 | dlygate4sd3_1 → a21oi_2 B1 | fall | 0.000 | 0.003 | 0.042 | 0.061 | 35.8 |
| tt | met3_l1000_w3 | dlygate4sd3_1 → a21oi_2 B1 | rise | 0.001 | 0.001 | 0.007 | 0.006 | 59.5 |
| tt | met3_l1000_w3 | dlygate4sd3_1 → a21oi_2 B1 | fall | 0.000 | 0.001 | 0.008 | 0.009 | 41.8 |
| tt | met3_l1600_w0p5 | dlygate4sd3_1 → a21oi_2 B1 | rise | 0.001 | 0.003 | 0.069 | 0.060 | 63.5 |
| tt | met3_l1600_w0p5 | dlygate4sd3_1 → a21oi_2 B1 | fall | 0.001 | 0.004 | 0.087 | 0.094 | 45.6 |
| tt | met3_l1600_w3 | dlygate4sd3_1 → a21oi_2 B1 | rise | 0.001 | 0.002 | 0.012 | 0.010 | 70.0 |
| tt | met3_l1600_w3 | dlygate4sd3_1 → a21oi_2 B1 | fall | 0.000 | 0.002 | 0.016 | 0.015 | 52.2 |
| tt | met3_l2400_w0p5 | dlygate4sd3_1 → a21oi_2 B1 | rise | 0.001 | 0.003 | 0.114 | 0.091 | 72.3 |
| tt | met3_l2400_w0p5 | dlygate4sd3_1 → a21oi_2 B1 | fall | 0.000 | 0.003 | 0.158 | 0.143 | 54.9 |
| tt | met3_l2400_w3 | dlygate4sd3_1 → a21oi_2 B1 | rise | 0.001 | 0.002 | 0.019 | 0.014 | 77.7 |
| tt | met3_l2400_w3 | dlygate4sd3_1 → a21oi_2 B1 | fall | 0.001 | 0.002 | 0.029 | 0.022 | 61.4 |
| tt | met3_l3200_w0p5 | dlygate4sd3_1 → a21oi_2 B1 | rise | 0.001 | 0.003 | 0.158 | 0.121 | 77.6 |
| tt | met3_l3200_w0p5 | dlygate4sd3_1 → a21oi_2 B1 | fall | 0.000 | 0.003 | 0.236 | 0.192 | 61.5 |
| tt | met3_l3200_w3 | dlygate4sd3_1 → a21oi_2 B1 | rise | 0.001 | 0.002 | 0.026 | 0.019 | 82.3 |
| tt | met3_l3200_w3 | dlygate4sd3_1 → a21oi_2 B1 | fall | 0.001 | 0.002 | 0.042 | 0.030 | 67.6 |
| tt | met3_l4000_w0p5 | dlygate4sd3_1 → a21oi_2 B1 | rise | 0.002 | 0.003 | 0.202 | 0.152 | 81.3 |
| tt | met3_l4000_w0p5 | dlygate4sd3_1 → a21oi_2 B1 | fall | 0.001 | 0.003 | 0.318 | 0.243 | 66.4 |
| tt | met3_l4000_w3 | dlygate4sd3_1 → a21oi_2 B1 | rise | 0.001 | 0.001 | 0.034 | 0.024 | 85.3 |
| tt | met3_l4000_w3 | dlygate4sd3_1 → a21oi_2 B1 | fall | 0.001 | 0.002 | 0.056 | 0.037 | 72.1 |
| tt | met3_l803_w0p5 | dlygate4sd3_1 → mux2_1 A0 | rise | 0.001 | 0.002 | 0.024 | 0.030 | 48.0 |
| tt | met3_l803_w0p5 | dlygate4sd3_1 → mux2_1 A0 | fall | 0.000 | 0.002 | 0.028 | 0.042 | 33.3 |
| tt | met3_l803_w3 | dlygate4sd3_1 → mux2_1 A0 | rise | 0.001 | 0.001 | 0.004 | 0.005 | 55.3 |
| tt | met3_l803_w3 | dlygate4sd3_1 → mux2_1 A0 | fall | 0.000 | 0.001 | 0.005 | 0.007 | 38.9 |
| tt | met3_l1000_w0p5 | dlygate4sd3_1 → mux2_1 A0 | rise | 0.001 | 0.003 | 0.033 | 0.037 | 53.4 |
| tt | met3_l1000_w0p5 | dlygate4sd3_1 → mux2_1 A0 | fall | 0.000 | 0.003 | 0.041 | 0.054 | 37.4 |
| tt | met3_l1000_w3 | dlygate4sd3_1 → mux2_1 A0 | rise | 0.001 | 0.001 | 0.006 | 0.006 | 60.5 |
| tt | met3_l1000_w3 | dlygate4sd3_1 → mux2_1 A0 | fall | 0.000 | 0.001 | 0.008 | 0.009 | 43.3 |
| tt | met3_l1600_w0p5 | dlygate4sd3_1 → mux2_1 A0 | rise | 0.001 | 0.003 | 0.063 | 0.060 | 64.5 |
| tt | met3_l1600_w0p5 | dlygate4sd3_1 → mux2_1 A0 | fall | 0.001 | 0.004 | 0.085 | 0.091 | 47.1 |
| tt | met3_l1600_w3 | dlygate4sd3_1 → mux2_1 A0 | rise | 0.001 | 0.002 | 0.011 | 0.010 | 70.9 |
| tt | met3_l1600_w3 | dlygate4sd3_1 → mux2_1 A0 | fall | 0.000 | 0.002 | 0.016 | 0.014 | 53.5 |
| tt | met3_l2400_w0p5 | dlygate4sd3_1 → mux2_1 A0 | rise | 0.001 | 0.003 | 0.107 | 0.090 | 73.1 |
| tt | met3_l2400_w0p5 | dlygate4sd3_1 → mux2_1 A0 | fall | 0.000 | 0.003 | 0.155 | 0.140 | 56.1 |
| tt | met3_l2400_w3 | dlygate4sd3_1 → mux2_1 A0 | rise | 0.001 | 0.002 | 0.018 | 0.014 | 78.5 |
| tt | met3_l2400_w3 | dlygate4sd3_1 → mux2_1 A0 | fall | 0.001 | 0.002 | 0.028 | 0.022 | 62.5 |
| tt | met3_l3200_w0p5 | dlygate4sd3_1 → mux2_1 A0 | rise | 0.001 | 0.003 | 0.153 | 0.120 | 78.4 |
| tt | met3_l3200_w0p5 | dlygate4sd3_1 → mux2_1 A0 | fall | 0.000 | 0.003 | 0.232 | 0.189 | 62.6 |
| tt | met3_l3200_w3 | dlygate4sd3_1 → mux2_1 A0 | rise | 0.001 | 0.002 | 0.026 | 0.019 | 82.9 |
| tt | met3_l3200_w3 | dlygate4sd3_1 → mux2_1 A0 | fall | 0.001 | 0.002 | 0.042 | 0.029 | 68.6 |
| tt | met3_l4000_w0p5 | dlygate4sd3_1 → mux2_1 A0 | rise | 0.002 | 0.003 | 0.199 | 0.151 | 81.9 |
| tt | met3_l4000_w0p5 | dlygate4sd3_1 → mux2_1 A0 | fall | 0.001 | 0.003 | 0.314 | 0.241 | 67.4 |
| tt | met3_l4000_w3 | dlygate4sd3_1 → mux2_1 A0 | rise | 0.001 | 0.002 | 0.034 | 0.024 | 85.8 |
| tt | met3_l4000_w3 | dlygate4sd3_1 → mux2_1 A0 | fall | 0.001 | 0.002 | 0.056 | 0.037 | 73.0 |
| tt | met3_l803_w0p5 | dlygate4sd3_1 → mux2_1 A1 | rise | 0.001 | 0.002 | 0.024 | 0.030 | 47.9 |
| tt | met3_l803_w0p5 | dlygate4sd3_1 → mux2_1 A1 | fall | 0.000 | 0.002 | 0.029 | 0.042 | 33.1 |
| tt | met3_l803_w3 | dlygate4sd3_1 → mux2_1 A1 | rise | 0.001 | 0.001 | 0.004 | 0.005 | 55.2 |
| tt | met3_l803_w3 | dlygate4sd3_1 → mux2_1 A1 | fall | 0.000 | 0.001 | 0.005 | 0.007 | 38.7 |
| tt | met3_l1000_w0p5 | dlygate4sd3_1 → mux2_1 A1 | rise | 0.001 | 0.003 | 0.033 | 0.037 | 53.3 |
| tt | met3_l1000_w0p5 | dlygate4sd3_1 → mux2_1 A1 | fall | 0.000 | 0.003 | 0.041 | 0.054 | 37.2 |
| tt | met3_l1000_w3 | dlygate4sd3_1 → mux2_1 A1 | rise | 0.001 | 0.001 | 0.006 | 0.006 | 60.4 |
| tt | met3_l1000_w3 | dlygate4sd3_1 → mux2_1 A1 | fall | 0.000 | 0.001 | 0.008 | 0.009 | 43.1 |
| tt | met3_l1600_w0p5 | dlygate4sd3_1 → mux2_1 A1 | rise | 0.001 | 0.003 | 0.064 | 0.060 | 64.4 |
| tt | met3_l1600_w0p5 | dlygate4sd3_1 → mux2_1 A1 | fall | 0.001 | 0.004 | 0.085 | 0.091 | 46.9 |
| tt | met3_l1600_w3 | dlygate4sd3_1 → mux2_1 A1 | rise | 0.001 | 0.002 | 0.011 | 0.010 | 70.8 |
| tt | met3_l1600_w3 | dlygate4sd3_1 → mux2_1 A1 | fall | 0.000 | 0.002 | 0.016 | 0.014 | 53.3 |
| tt | met3_l2400_w0p5 | dlygate4sd3_1 → mux2_1 A1 | rise | 0.001 | 0.003 | 0.108 | 0.090 | 73.0 |
| tt | met3_l2400_w0p5 | dlygate4sd3_1 → mux2_1 A1 | fall | 0.000 | 0.003 | 0.155 | 0.141 | 56.0 |
| tt | met3_l2400_w3 | dlygate4sd3_1 → mux2_1 A1 | rise | 0.001 | 0.002 | 0.019 | 0.014 | 78.4 |
| tt | met3_l2400_w3 | dlygate4sd3_1 → mux2_1 A1 | fall | 0.001 | 0.002 | 0.028 | 0.022 | 62.4 |
| tt | met3_l3200_w0p5 | dlygate4sd3_1 → mux2_1 A1 | rise | 0.001 | 0.003 | 0.154 | 0.121 | 78.3 |
| tt | met3_l3200_w0p5 | dlygate4sd3_1 → mux2_1 A1 | fall | 0.000 | 0.003 | 0.233 | 0.190 | 62.4 |
| tt | met3_l3200_w3 | dlygate4sd3_1 → mux2_1 A1 | rise | 0.001 | 0.002 | 0.026 | 0.019 | 82.8 |
| tt | met3_l3200_w3 | dlygate4sd3_1 → mux2_1 A1 | fall | 0.001 | 0.002 | 0.042 | 0.030 | 68.5 |
| tt | met3_l4000_w0p5 | dlygate4sd3_1 → mux2_1 A1 | rise | 0.002 | 0.003 | 0.200 | 0.151 | 81.9 |
| tt | met3_l4000_w0p5 | dlygate4sd3_1 → mux2_1 A1 | fall | 0.001 | 0.003 | 0.314 | 0.242 | 67.3 |
| tt | met3_l4000_w3 | dlygate4sd3_1 → mux2_1 A1 | rise | 0.001 | 0.001 | 0.034 | 0.024 | 85.8 |
| tt | met3_l4000_w3 | dlygate4sd3_1 → mux2_1 A1 | fall | 0.001 | 0.002 | 0.056 | 0.037 | 72.9 |
| tt | met3_l803_w0p5 | dlygate4sd3_1 → mux2_1 S | rise | 0.001 | 0.002 | 0.026 | 0.031 | 47.2 |
| tt | met3_l803_w0p5 | dlygate4sd3_1 → mux2_1 S | fall | 0.000 | 0.002 | 0.030 | 0.046 | 32.0 |
| tt | met3_l803_w3 | dlygate4sd3_1 → mux2_1 S | rise | 0.001 | 0.001 | 0.005 | 0.005 | 54.6 |
| tt | met3_l803_w3 | dlygate4sd3_1 → mux2_1 S | fall | 0.000 | 0.001 | 0.006 | 0.007 | 37.6 |
| tt | met3_l1000_w0p5 | dlygate4sd3_1 → mux2_1 S | rise | 0.001 | 0.003 | 0.035 | 0.038 | 52.6 |
| tt | met3_l1000_w0p5 | dlygate4sd3_1 → mux2_1 S | fall | 0.000 | 0.003 | 0.042 | 0.059 | 36.1 |
| tt | met3_l1000_w3 | dlygate4sd3_1 → mux2_1 S | rise | 0.001 | 0.001 | 0.006 | 0.006 | 59.8 |
| tt | met3_l1000_w3 | dlygate4sd3_1 → mux2_1 S | fall | 0.000 | 0.001 | 0.008 | 0.010 | 42.1 |
| tt | met3_l1600_w0p5 | dlygate4sd3_1 → mux2_1 S | rise | 0.001 | 0.003 | 0.066 | 0.061 | 63.8 |
| tt | met3_l1600_w0p5 | dlygate4sd3_1 → mux2_1 S | fall | 0.001 | 0.004 | 0.086 | 0.098 | 45.9 |
| tt | met3_l1600_w3 | dlygate4sd3_1 → mux2_1 S | rise | 0.001 | 0.002 | 0.012 | 0.010 | 70.3 |
| tt | met3_l1600_w3 | dlygate4sd3_1 → mux2_1 S | fall | 0.000 | 0.002 | 0.016 | 0.015 | 52.5 |
| tt | met3_l2400_w0p5 | dlygate4sd3_1 → mux2_1 S | rise | 0.001 | 0.003 | 0.111 | 0.091 | 72.6 |
| tt | met3_l2400_w0p5 | dlygate4sd3_1 → mux2_1 S | fall | 0.000 | 0.003 | 0.157 | 0.147 | 55.1 |
| tt | met3_l2400_w3 | dlygate4sd3_1 → mux2_1 S | rise | 0.001 | 0.002 | 0.019 | 0.014 | 78.0 |
| tt | met3_l2400_w3 | dlygate4sd3_1 → mux2_1 S | fall | 0.001 | 0.002 | 0.029 | 0.022 | 61.6 |
| tt | met3_l3200_w0p5 | dlygate4sd3_1 → mux2_1 S | rise | 0.001 | 0.003 | 0.158 | 0.121 | 77.9 |
| tt | met3_l3200_w0p5 | dlygate4sd3_1 → mux2_1 S | fall | 0.000 | 0.003 | 0.235 | 0.194 | 61.7 |
| tt | met3_l3200_w3 | dlygate4sd3_1 → mux2_1 S | rise | 0.001 | 0.002 | 0.027 | 0.019 | 82.5 |
| tt | met3_l3200_w3 | dlygate4sd3_1 → mux2_1 S | fall | 0.001 | 0.002 | 0.042 | 0.030 | 67.8 |
| tt | met3_l4000_w0p5 | dlygate4sd3_1 → mux2_1 S | rise | 0.002 | 0.003 | 0.205 | 0.152 | 81.5 |
| tt | met3_l4000_w0p5 | dlygate4sd3_1 → mux2_1 S | fall | 0.001 | 0.003 | 0.316 | 0.247 | 66.7 |
| tt | met3_l4000_w3 | dlygate4sd3_1 → mux2_1 S | rise | 0.001 | 0.001 | 0.034 | 0.024 | 85.5 |
| tt | met3_l4000_w3 | dlygate4sd3_1 → mux2_1 S | fall | 0.001 | 0.002 | 0.056 | 0.038 | 72.3 |
| tt | met3_l803_w0p5 | dlygate4sd3_1 → gpiov2 OUT | rise | 0.001 | 0.002 | 0.029 | 0.033 | 44.6 |
| tt | met3_l803_w0p5 | dlygate4sd3_1 → gpiov2 OUT | fall | 0.000 | 0.002 | 0.033 | 0.054 | 29.2 |
| tt | met3_l803_w3 | dlygate4sd3_1 → gpiov2 OUT | rise | 0.001 | 0.001 | 0.005 | 0.005 | 52.0 |
| tt | met3_l803_w3 | dlygate4sd3_1 → gpiov2 OUT | fall | 0.000 | 0.001 | 0.006 | 0.009 | 34.9 |
| tt | met3_l1000_w0p5 | dlygate4sd3_1 → gpiov2 OUT | rise | 0.001 | 0.002 | 0.038 | 0.040 | 50.0 |
| tt | met3_l1000_w0p5 | dlygate4sd3_1 → gpiov2 OUT | fall | 0.000 | 0.003 | 0.046 | 0.067 | 33.4 |
| tt | met3_l1000_w3 | dlygate4sd3_1 → gpiov2 OUT | rise | 0.001 | 0.001 | 0.007 | 0.006 | 57.4 |
| tt | met3_l1000_w3 | dlygate4sd3_1 → gpiov2 OUT | fall | 0.000 | 0.001 | 0.009 | 0.010 | 39.5 |
| tt | met3_l1600_w0p5 | dlygate4sd3_1 → gpiov2 OUT | rise | 0.001 | 0.003 | 0.069 | 0.062 | 61.5 |
| tt | met3_l1600_w0p5 | dlygate4sd3_1 → gpiov2 OUT | fall | 0.001 | 0.004 | 0.092 | 0.105 | 43.5 |
| tt | met3_l1600_w3 | dlygate4sd3_1 → gpiov2 OUT | rise | 0.001 | 0.001 | 0.012 | 0.010 | 68.2 |
| tt | met3_l1600_w3 | dlygate4sd3_1 → gpiov2 OUT | fall | 0.000 | 0.002 | 0.017 | 0.016 | 50.2 |
| tt | met3_l2400_w0p5 | dlygate4sd3_1 → gpiov2 OUT | rise | 0.001 | 0.003 | 0.114 | 0.093 | 70.5 |
| tt | met3_l2400_w0p5 | dlygate4sd3_1 → gpiov2 OUT | fall | 0.000 | 0.003 | 0.164 | 0.155 | 53.0 |
| tt | met3_l2400_w3 | dlygate4sd3_1 → gpiov2 OUT | rise | 0.001 | 0.001 | 0.019 | 0.015 | 76.2 |
| tt | met3_l2400_w3 | dlygate4sd3_1 → gpiov2 OUT | fall | 0.001 | 0.002 | 0.029 | 0.024 | 59.7 |
| tt | met3_l3200_w0p5 | dlygate4sd3_1 → gpiov2 OUT | rise | 0.001 | 0.003 | 0.161 | 0.123 | 76.2 |
| tt | met3_l3200_w0p5 | dlygate4sd3_1 → gpiov2 OUT | fall | 0.000 | 0.003 | 0.243 | 0.207 | 59.8 |
| tt | met3_l3200_w3 | dlygate4sd3_1 → gpiov2 OUT | rise | 0.001 | 0.001 | 0.027 | 0.019 | 81.0 |
| tt | met3_l3200_w3 | dlygate4sd3_1 → gpiov2 OUT | fall | 0.001 | 0.002 | 0.043 | 0.034 | 66.1 |
| tt | met3_l4000_w0p5 | dlygate4sd3_1 → gpiov2 OUT | rise | 0.002 | 0.003 | 0.208 | 0.153 | 80.0 |
| tt | met3_l4000_w0p5 | dlygate4sd3_1 → gpiov2 OUT | fall | 0.001 | 0.003 | 0.325 | 0.276 | 64.9 |
| tt | met3_l4000_w3 | dlygate4sd3_1 → gpiov2 OUT | rise | 0.001 | 0.001 | 0.035 | 0.024 | 84.2 |
| tt | met3_l4000_w3 | dlygate4sd3_1 → gpiov2 OUT | fall | 0.001 | 0.002 | 0.057 | 0.039 | 70.8 |
| tt | met3_l803_w0p5 | gpiov2 → a21oi_2 A1 | rise | 0.000 | 0.006 | 0.032 | 0.344 | 7.3 |
| tt | met3_l803_w0p5 | gpiov2 → a21oi_2 A1 | fall | 0.000 | 0.003 | 0.028 | 0.129 | 8.8 |
| tt | met3_l803_w3 | gpiov2 → a21oi_2 A1 | rise | 0.000 | 0.002 | 0.006 | 0.058 | 9.0 |
| tt | met3_l803_w3 | gpiov2 → a21oi_2 A1 | fall | 0.000 | 0.001 | 0.005 | 0.023 | 10.5 |
| tt | met3_l1000_w0p5 | gpiov2 → a21oi_2 A1 | rise | 0.001 | 0.007 | 0.046 | 0.447 | 8.7 |
| tt | met3_l1000_w0p5 | gpiov2 → a21oi_2 A1 | fall | 0.001 | 0.004 | 0.040 | 0.192 | 10.1 |
| tt | met3_l1000_w3 | gpiov2 → a21oi_2 A1 | rise | 0.000 | 0.002 | 0.009 | 0.077 | 10.7 |
| tt | met3_l1000_w3 | gpiov2 → a21oi_2 A1 | fall | 0.000 | 0.001 | 0.008 | 0.034 | 12.0 |
| tt | met3_l1600_w0p5 | gpiov2 → a21oi_2 A1 | rise | 0.002 | 0.010 | 0.108 | 0.749 | 12.6 |
| tt | met3_l1600_w0p5 | gpiov2 → a21oi_2 A1 | fall | 0.002 | 0.006 | 0.090 | 0.436 | 13.7 |
| tt | met3_l1600_w3 | gpiov2 → a21oi_2 A1 | rise | 0.000 | 0.003 | 0.022 | 0.114 | 15.4 |
| tt | met3_l1600_w3 | gpiov2 → a21oi_2 A1 | fall | 0.000 | 0.002 | 0.018 | 0.074 | 15.9 |
| tt | met3_l2400_w0p5 | gpiov2 → a21oi_2 A1 | rise | 0.002 | 0.008 | 0.226 | 1.100 | 17.5 |
| tt | met3_l2400_w0p5 | gpiov2 → a21oi_2 A1 | fall | 0.002 | 0.005 | 0.185 | 0.829 | 17.6 |
| tt | met3_l2400_w3 | gpiov2 → a21oi_2 A1 | rise | 0.000 | 0.003 | 0.045 | 0.168 | 20.9 |
| tt | met3_l2400_w3 | gpiov2 → a21oi_2 A1 | fall | 0.000 | 0.002 | 0.038 | 0.124 | 20.1 |
| tt | met3_l3200_w0p5 | gpiov2 → a21oi_2 A1 | rise | 0.002 | 0.006 | 0.382 | 1.485 | 22.0 |
| tt | met3_l3200_w0p5 | gpiov2 → a21oi_2 A1 | fall | 0.001 | 0.004 | 0.310 | 1.305 | 21.0 |
| tt | met3_l3200_w3 | gpiov2 → a21oi_2 A1 | rise | 0.000 | 0.002 | 0.075 | 0.226 | 25.7 |
| tt | met3_l3200_w3 | gpiov2 → a21oi_2 A1 | fall | 0.000 | 0.002 | 0.063 | 0.184 | 23.6 |
| tt | met3_l4000_w0p5 | gpiov2 → a21oi_2 A1 | rise | 0.001 | 0.005 | 0.568 | 1.879 | 26.2 |
| tt | met3_l4000_w0p5 | gpiov2 → a21oi_2 A1 | fall | 0.001 | 0.003 | 0.462 | 1.831 | 24.2 |
| tt | met3_l4000_w3 | gpiov2 → a21oi_2 A1 | rise | 0.000 | 0.002 | 0.111 | 0.283 | 30.0 |
| tt | met3_l4000_w3 | gpiov2 → a21oi_2 A1 | fall | 0.000 | 0.002 | 0.094 | 0.242 | 26.8 |
| tt | met3_l803_w0p5 | gpiov2 → a21oi_2 A2 | rise | 0.000 | 0.006 | 0.032 | 0.335 | 7.2 |
| tt | met3_l803_w0p5 | gpiov2 → a21oi_2 A2 | fall | 0.000 | 0.003 | 0.028 | 0.131 | 8.7 |
| tt | met3_l803_w3 | gpiov2 → a21oi_2 A2 | rise | 0.000 | 0.002 | 0.006 | 0.056 | 9.0 |
| tt | met3_l803_w3 | gpiov2 → a21oi_2 A2 | fall | 0.000 | 0.001 | 0.005 | 0.029 | 10.5 |
| tt | met3_l1000_w0p5 | gpiov2 → a21oi_2 A2 | rise | 0.001 | 0.007 | 0.047 | 0.444 | 8.6 |
| tt | met3_l1000_w0p5 | gpiov2 → a21oi_2 A2 | fall | 0.001 | 0.004 | 0.040 | 0.193 | 10.1 |
| tt | met3_l1000_w3 | gpiov2 → a21oi_2 A2 | rise | 0.000 | 0.002 | 0.010 | 0.075 | 10.7 |
| tt | met3_l1000_w3 | gpiov2 → a21oi_2 A2 | fall | 0.000 | 0.001 | 0.008 | 0.034 | 12.0 |
| tt | met3_l1600_w0p5 | gpiov2 → a21oi_2 A2 | rise | 0.002 | 0.011 | 0.110 | 0.739 | 12.6 |
| tt | met3_l1600_w0p5 | gpiov2 → a21oi_2 A2 | fall | 0.002 | 0.006 | 0.091 | 0.443 | 13.6 |
| tt | met3_l1600_w3 | gpiov2 → a21oi_2 A2 | rise | 0.000 | 0.003 | 0.022 | 0.115 | 15.4 |
| tt | met3_l1600_w3 | gpiov2 → a21oi_2 A2 | fall | 0.000 | 0.002 | 0.018 | 0.074 | 15.8 |
| tt | met3_l2400_w0p5 | gpiov2 → a21oi_2 A2 | rise | 0.002 | 0.008 | 0.229 | 1.102 | 17.5 |
| tt | met3_l2400_w0p5 | gpiov2 → a21oi_2 A2 | fall | 0.002 | 0.005 | 0.186 | 0.830 | 17.5 |
| tt | met3_l2400_w3 | gpiov2 → a21oi_2 A2 | rise | 0.000 | 0.003 | 0.045 | 0.169 | 20.8 |
| tt | met3_l2400_w3 | gpiov2 → a21oi_2 A2 | fall | 0.000 | 0.002 | 0.038 | 0.124 | 20.0 |
| tt | met3_l3200_w0p5 | gpiov2 → a21oi_2 A2 | rise | 0.002 | 0.006 | 0.384 | 1.487 | 22.0 |
| tt | met3_l3200_w0p5 | gpiov2 → a21oi_2 A2 | fall | 0.001 | 0.004 | 0.311 | 1.297 | 20.9 |
| tt | met3_l3200_w3 | gpiov2 → a21oi_2 A2 | rise | 0.000 | 0.002 | 0.075 | 0.226 | 25.7 |
| tt | met3_l3200_w3 | gpiov2 → a21oi_2 A2 | fall | 0.000 | 0.002 | 0.063 | 0.182 | 23.6 |
| tt | met3_l4000_w0p5 | gpiov2 → a21oi_2 A2 | rise | 0.001 | 0.005 | 0.571 | 1.881 | 26.2 |
| tt | met3_l4000_w0p5 | gpiov2 → a21oi_2 A2 | fall | 0.001 | 0.003 | 0.463 | 1.816 | 24.1 |
| tt | met3_l4000_w3 | gpiov2 → a21oi_2 A2 | rise | 0.000 | 0.002 | 0.111 | 0.284 | 30.0 |
| tt | met3_l4000_w3 | gpiov2 → a21oi_2 A2 | fall | 0.000 | 0.002 | 0.094 | 0.240 | 26.7 |
| tt | met3_l803_w0p5 | gpiov2 → a21oi_2 B1 | rise | 0.000 | 0.006 | 0.033 | 0.334 | 7.3 |
| tt | met3_l803_w0p5 | gpiov2 → a21oi_2 B1 | fall | 0.000 | 0.002 | 0.028 | 0.133 | 8.8 |
| tt | met3_l803_w3 | gpiov2 → a21oi_2 B1 | rise | 0.000 | 0.002 | 0.006 | 0.054 | 9.1 |
| tt | met3_l803_w3 | gpiov2 → a21oi_2 B1 | fall | 0.000 | 0.001 | 0.005 | 0.026 | 10.5 |
| tt | met3_l1000_w0p5 | gpiov2 → a21oi_2 B1 | rise | 0.001 | 0.007 | 0.048 | 0.433 | 8.7 |
| tt | met3_l1000_w0p5 | gpiov2 → a21oi_2 B1 | fall | 0.001 | 0.004 | 0.040 | 0.199 | 10.1 |
| tt | met3_l1000_w3 | gpiov2 → a21oi_2 B1 | rise | 0.000 | 0.002 | 0.010 | 0.071 | 10.8 |
| tt | met3_l1000_w3 | gpiov2 → a21oi_2 B1 | fall | 0.000 | 0.001 | 0.008 | 0.035 | 12.0 |
| tt | met3_l1600_w0p5 | gpiov2 → a21oi_2 B1 | rise | 0.002 | 0.010 | 0.110 | 0.709 | 12.7 |
| tt | met3_l1600_w0p5 | gpiov2 → a21oi_2 B1 | fall | 0.002 | 0.006 | 0.090 | 0.453 | 13.7 |
| tt | met3_l1600_w3 | gpiov2 → a21oi_2 B1 | rise | 0.000 | 0.003 | 0.022 | 0.113 | 15.4 |
| tt | met3_l1600_w3 | gpiov2 → a21oi_2 B1 | fall | 0.000 | 0.002 | 0.018 | 0.076 | 15.9 |
| tt | met3_l2400_w0p5 | gpiov2 → a21oi_2 B1 | rise | 0.002 | 0.008 | 0.229 | 1.091 | 17.5 |
| tt | met3_l2400_w0p5 | gpiov2 → a21oi_2 B1 | fall | 0.002 | 0.005 | 0.185 | 0.850 | 17.6 |
| tt | met3_l2400_w3 | gpiov2 → a21oi_2 B1 | rise | 0.000 | 0.003 | 0.046 | 0.168 | 20.9 |
| tt | met3_l2400_w3 | gpiov2 → a21oi_2 B1 | fall | 0.000 | 0.002 | 0.038 | 0.127 | 20.1 |
| tt | met3_l3200_w0p5 | gpiov2 → a21oi_2 B1 | rise | 0.002 | 0.006 | 0.385 | 1.480 | 22.1 |
| tt | met3_l3200_w0p5 | gpiov2 → a21oi_2 B1 | fall | 0.001 | 0.004 | 0.310 | 1.328 | 21.0 |
| tt | met3_l3200_w3 | gpiov2 → a21oi_2 B1 | rise | 0.000 | 0.002 | 0.076 | 0.225 | 25.8 |
| tt | met3_l3200_w3 | gpiov2 → a21oi_2 B1 | fall | 0.000 | 0.002 | 0.063 | 0.187 | 23.6 |
| tt | met3_l4000_w0p5 | gpiov2 → a21oi_2 B1 | rise | 0.001 | 0.005 | 0.572 | 1.876 | 26.3 |
| tt | met3_l4000_w0p5 | gpiov2 → a21oi_2 B1 | fall | 0.001 | 0.003 | 0.462 | 1.856 | 24.2 |
| tt | met3_l4000_w3 | gpiov2 → a21oi_2 B1 | rise | 0.000 | 0.002 | 0.111 | 0.283 | 30.0 |
| tt | met3_l4000_w3 | gpiov2 → a21oi_2 B1 | fall | 0.000 | 0.002 | 0.094 | 0.244 | 26.8 |
| tt | met3_l803_w0p5 | gpiov2 → mux2_1 A0 | rise | 0.000 | 0.006 | 0.030 | 0.314 | 7.5 |
| tt | met3_l803_w0p5 | gpiov2 → mux2_1 A0 | fall | 0.000 | 0.003 | 0.026 | 0.125 | 9.1 |
| tt | met3_l803_w3 | gpiov2 → mux2_1 A0 | rise | 0.000 | 0.002 | 0.006 | 0.051 | 9.3 |
| tt | met3_l803_w3 | gpiov2 → mux2_1 A0 | fall | 0.000 | 0.001 | 0.005 | 0.023 | 10.9 |
| tt | met3_l1000_w0p5 | gpiov2 → mux2_1 A0 | rise | 0.001 | 0.007 | 0.044 | 0.420 | 8.9 |
| tt | met3_l1000_w0p5 | gpiov2 → mux2_1 A0 | fall | 0.001 | 0.004 | 0.038 | 0.185 | 10.5 |
| tt | met3_l1000_w3 | gpiov2 → mux2_1 A0 | rise | 0.000 | 0.002 | 0.009 | 0.068 | 11.0 |
| tt | met3_l1000_w3 | gpiov2 → mux2_1 A0 | fall | 0.000 | 0.001 | 0.008 | 0.034 | 12.4 |
| tt | met3_l1600_w0p5 | gpiov2 → mux2_1 A0 | rise | 0.002 | 0.011 | 0.104 | 0.698 | 12.9 |
| tt | met3_l1600_w0p5 | gpiov2 → mux2_1 A0 | fall | 0.002 | 0.006 | 0.088 | 0.407 | 14.0 |
| tt | met3_l1600_w3 | gpiov2 → mux2_1 A0 | rise | 0.000 | 0.003 | 0.021 | 0.112 | 15.6 |
| tt | met3_l1600_w3 | gpiov2 → mux2_1 A0 | fall | 0.000 | 0.002 | 0.018 | 0.066 | 16.2 |
| tt | met3_l2400_w0p5 | gpiov2 → mux2_1 A0 | rise | 0.002 | 0.008 | 0.221 | 1.087 | 17.7 |
| tt | met3_l2400_w0p5 | gpiov2 → mux2_1 A0 | fall | 0.002 | 0.005 | 0.181 | 0.795 | 17.9 |
| tt | met3_l2400_w3 | gpiov2 → mux2_1 A0 | rise | 0.000 | 0.003 | 0.044 | 0.168 | 21.1 |
| tt | met3_l2400_w3 | gpiov2 → mux2_1 A0 | fall | 0.000 | 0.002 | 0.037 | 0.122 | 20.4 |
| tt | met3_l3200_w0p5 | gpiov2 → mux2_1 A0 | rise | 0.002 | 0.006 | 0.374 | 1.479 | 22.2 |
| tt | met3_l3200_w0p5 | gpiov2 → mux2_1 A0 | fall | 0.001 | 0.004 | 0.305 | 1.252 | 21.3 |
| tt | met3_l3200_w3 | gpiov2 → mux2_1 A0 | rise | 0.000 | 0.002 | 0.074 | 0.226 | 25.9 |
| tt | met3_l3200_w3 | gpiov2 → mux2_1 A0 | fall | 0.000 | 0.002 | 0.063 | 0.176 | 24.0 |
| tt | met3_l4000_w0p5 | gpiov2 → mux2_1 A0 | rise | 0.001 | 0.005 | 0.559 | 1.876 | 26.4 |
| tt | met3_l4000_w0p5 | gpiov2 → mux2_1 A0 | fall | 0.001 | 0.003 | 0.456 | 1.765 | 24.5 |
| tt | met3_l4000_w3 | gpiov2 → mux2_1 A0 | rise | 0.000 | 0.002 | 0.109 | 0.284 | 30.2 |
| tt | met3_l4000_w3 | gpiov2 → mux2_1 A0 | fall | 0.000 | 0.002 | 0.093 | 0.234 | 27.1 |
| tt | met3_l803_w0p5 | gpiov2 → mux2_1 A1 | rise | 0.000 | 0.006 | 0.030 | 0.323 | 7.5 |
| tt | met3_l803_w0p5 | gpiov2 → mux2_1 A1 | fall | 0.000 | 0.003 | 0.026 | 0.129 | 9.1 |
| tt | met3_l803_w3 | gpiov2 → mux2_1 A1 | rise | 0.000 | 0.002 | 0.006 | 0.051 | 9.3 |
| tt | met3_l803_w3 | gpiov2 → mux2_1 A1 | fall | 0.000 | 0.001 | 0.005 | 0.023 | 10.8 |
| tt | met3_l1000_w0p5 | gpiov2 → mux2_1 A1 | rise | 0.001 | 0.007 | 0.044 | 0.426 | 8.9 |
| tt | met3_l1000_w0p5 | gpiov2 → mux2_1 A1 | fall | 0.001 | 0.003 | 0.039 | 0.189 | 10.4 |
| tt | met3_l1000_w3 | gpiov2 → mux2_1 A1 | rise | 0.000 | 0.002 | 0.009 | 0.069 | 10.9 |
| tt | met3_l1000_w3 | gpiov2 → mux2_1 A1 | fall | 0.000 | 0.001 | 0.008 | 0.034 | 12.3 |
| tt | met3_l1600_w0p5 | gpiov2 → mux2_1 A1 | rise | 0.002 | 0.011 | 0.105 | 0.705 | 12.8 |
| tt | met3_l1600_w0p5 | gpiov2 → mux2_1 A1 | fall | 0.002 | 0.006 | 0.088 | 0.408 | 14.0 |
| tt | met3_l1600_w3 | gpiov2 → mux2_1 A1 | rise | 0.000 | 0.003 | 0.021 | 0.113 | 15.6 |
| tt | met3_l1600_w3 | gpiov2 → mux2_1 A1 | fall | 0.000 | 0.002 | 0.018 | 0.066 | 16.2 |
| tt | met3_l2400_w0p5 | gpiov2 → mux2_1 A1 | rise | 0.002 | 0.008 | 0.221 | 1.096 | 17.7 |
| tt | met3_l2400_w0p5 | gpiov2 → mux2_1 A1 | fall | 0.002 | 0.005 | 0.182 | 0.797 | 17.9 |
| tt | met3_l2400_w3 | gpiov2 → mux2_1 A1 | rise | 0.000 | 0.003 | 0.044 | 0.170 | 21.1 |
| tt | met3_l2400_w3 | gpiov2 → mux2_1 A1 | fall | 0.000 | 0.002 | 0.037 | 0.122 | 20.4 |
| tt | met3_l3200_w0p5 | gpiov2 → mux2_1 A1 | rise | 0.002 | 0.006 | 0.375 | 1.488 | 22.2 |
| tt | met3_l3200_w0p5 | gpiov2 → mux2_1 A1 | fall | 0.001 | 0.004 | 0.306 | 1.256 | 21.3 |
| tt | met3_l3200_w3 | gpiov2 → mux2_1 A1 | rise | 0.000 | 0.002 | 0.074 | 0.227 | 25.9 |
| tt | met3_l3200_w3 | gpiov2 → mux2_1 A1 | fall | 0.000 | 0.002 | 0.063 | 0.176 | 23.9 |
| tt | met3_l4000_w0p5 | gpiov2 → mux2_1 A1 | rise | 0.001 | 0.005 | 0.560 | 1.883 | 26.4 |
| tt | met3_l4000_w0p5 | gpiov2 → mux2_1 A1 | fall | 0.001 | 0.003 | 0.457 | 1.769 | 24.5 |
| tt | met3_l4000_w3 | gpiov2 → mux2_1 A1 | rise | 0.000 | 0.002 | 0.109 | 0.285 | 30.2 |
| tt | met3_l4000_w3 | gpiov2 → mux2_1 A1 | fall | 0.000 | 0.002 | 0.093 | 0.234 | 27.1 |
| tt | met3_l803_w0p5 | gpiov2 → mux2_1 S | rise | 0.000 | 0.006 | 0.031 | 0.360 | 7.3 |
| tt | met3_l803_w0p5 | gpiov2 → mux2_1 S | fall | 0.000 | 0.003 | 0.027 | 0.131 | 8.8 |
| tt | met3_l803_w3 | gpiov2 → mux2_1 S | rise | 0.000 | 0.002 | 0.006 | 0.059 | 9.1 |
| tt | met3_l803_w3 | gpiov2 → mux2_1 S | fall | 0.000 | 0.001 | 0.005 | 0.023 | 10.6 |
| tt | met3_l1000_w0p5 | gpiov2 → mux2_1 S | rise | 0.001 | 0.007 | 0.046 | 0.449 | 8.7 |
| tt | met3_l1000_w0p5 | gpiov2 → mux2_1 S | fall | 0.001 | 0.004 | 0.039 | 0.195 | 10.2 |
| tt | met3_l1000_w3 | gpiov2 → mux2_1 S | rise | 0.000 | 0.002 | 0.009 | 0.070 | 10.8 |
| tt | met3_l1000_w3 | gpiov2 → mux2_1 S | fall | 0.000 | 0.001 | 0.008 | 0.034 | 12.1 |
| tt | met3_l1600_w0p5 | gpiov2 → mux2_1 S | rise | 0.002 | 0.011 | 0.107 | 0.739 | 12.7 |
| tt | met3_l1600_w0p5 | gpiov2 → mux2_1 S | fall | 0.002 | 0.006 | 0.089 | 0.425 | 13.7 |
| tt | met3_l1600_w3 | gpiov2 → mux2_1 S | rise | 0.000 | 0.003 | 0.022 | 0.113 | 15.5 |
| tt | met3_l1600_w3 | gpiov2 → mux2_1 S | fall | 0.000 | 0.002 | 0.018 | 0.072 | 16.0 |
| tt | met3_l2400_w0p5 | gpiov2 → mux2_1 S | rise | 0.002 | 0.008 | 0.225 | 1.117 | 17.6 |
| tt | met3_l2400_w0p5 | gpiov2 → mux2_1 S | fall | 0.002 | 0.005 | 0.184 | 0.816 | 17.6 |
| tt | met3_l2400_w3 | gpiov2 → mux2_1 S | rise | 0.000 | 0.003 | 0.045 | 0.172 | 21.0 |
| tt | met3_l2400_w3 | gpiov2 → mux2_1 S | fall | 0.000 | 0.002 | 0.038 | 0.122 | 20.1 |
| tt | met3_l3200_w0p5 | gpiov2 → mux2_1 S | rise | 0.002 | 0.006 | 0.380 | 1.503 | 22.1 |
| tt | met3_l3200_w0p5 | gpiov2 → mux2_1 S | fall | 0.001 | 0.004 | 0.308 | 1.282 | 21.1 |
| tt | met3_l3200_w3 | gpiov2 → mux2_1 S | rise | 0.000 | 0.002 | 0.075 | 0.228 | 25.8 |
| tt | met3_l3200_w3 | gpiov2 → mux2_1 S | fall | 0.000 | 0.002 | 0.063 | 0.180 | 23.7 |
| tt | met3_l4000_w0p5 | gpiov2 → mux2_1 S | rise | 0.001 | 0.005 | 0.566 | 1.894 | 26.3 |
| tt | met3_l4000_w0p5 | gpiov2 → mux2_1 S | fall | 0.001 | 0.003 | 0.460 | 1.798 | 24.2 |
| tt | met3_l4000_w3 | gpiov2 → mux2_1 S | rise | 0.000 | 0.002 | 0.110 | 0.285 | 30.1 |
| tt | met3_l4000_w3 | gpiov2 → mux2_1 S | fall | 0.000 | 0.002 | 0.094 | 0.237 | 26.8 |
| tt | met3_l803_w0p5 | gpiov2 → gpiov2 OUT | rise | 0.000 | 0.005 | 0.036 | 0.373 | 6.9 |
| tt | met3_l803_w0p5 | gpiov2 → gpiov2 OUT | fall | 0.000 | 0.002 | 0.031 | 0.158 | 8.2 |
| tt | met3_l803_w3 | gpiov2 → gpiov2 OUT | rise | 0.000 | 0.002 | 0.007 | 0.057 | 8.6 |
| tt | met3_l803_w3 | gpiov2 → gpiov2 OUT | fall | 0.000 | 0.001 | 0.006 | 0.030 | 9.9 |
| tt | met3_l1000_w0p5 | gpiov2 → gpiov2 OUT | rise | 0.001 | 0.006 | 0.052 | 0.471 | 8.3 |
| tt | met3_l1000_w0p5 | gpiov2 → gpiov2 OUT | fall | 0.001 | 0.003 | 0.044 | 0.223 | 9.5 |
| tt | met3_l1000_w3 | gpiov2 → gpiov2 OUT | rise | 0.000 | 0.002 | 0.010 | 0.075 | 10.3 |
| tt | met3_l1000_w3 | gpiov2 → gpiov2 OUT | fall | 0.000 | 0.001 | 0.009 | 0.036 | 11.4 |
| tt | met3_l1600_w0p5 | gpiov2 → gpiov2 OUT | rise | 0.002 | 0.010 | 0.117 | 0.769 | 12.2 |
| tt | met3_l1600_w0p5 | gpiov2 → gpiov2 OUT | fall | 0.002 | 0.006 | 0.096 | 0.474 | 13.0 |
| tt | met3_l1600_w3 | gpiov2 → gpiov2 OUT | rise | 0.000 | 0.003 | 0.023 | 0.118 | 15.0 |
| tt | met3_l1600_w3 | gpiov2 → gpiov2 OUT | fall | 0.000 | 0.002 | 0.019 | 0.077 | 15.2 |
| tt | met3_l2400_w0p5 | gpiov2 → gpiov2 OUT | rise | 0.002 | 0.007 | 0.239 | 1.154 | 17.1 |
| tt | met3_l2400_w0p5 | gpiov2 → gpiov2 OUT | fall | 0.001 | 0.005 | 0.194 | 0.874 | 16.9 |
| tt | met3_l2400_w3 | gpiov2 → gpiov2 OUT | rise | 0.000 | 0.003 | 0.047 | 0.180 | 20.5 |
| tt | met3_l2400_w3 | gpiov2 → gpiov2 OUT | fall | 0.000 | 0.002 | 0.039 | 0.127 | 19.4 |
| tt | met3_l3200_w0p5 | gpiov2 → gpiov2 OUT | rise | 0.001 | 0.006 | 0.398 | 1.593 | 21.7 |
| tt | met3_l3200_w0p5 | gpiov2 → gpiov2 OUT | fall | 0.001 | 0.003 | 0.321 | 1.347 | 20.4 |
| tt | met3_l3200_w3 | gpiov2 → gpiov2 OUT | rise | 0.000 | 0.002 | 0.077 | 0.238 | 25.3 |
| tt | met3_l3200_w3 | gpiov2 → gpiov2 OUT | fall | 0.000 | 0.002 | 0.065 | 0.186 | 23.0 |
| tt | met3_l4000_w0p5 | gpiov2 → gpiov2 OUT | rise | 0.001 | 0.005 | 0.588 | 1.967 | 25.9 |
| tt | met3_l4000_w0p5 | gpiov2 → gpiov2 OUT | fall | 0.001 | 0.003 | 0.476 | 1.873 | 23.6 |
| tt | met3_l4000_w3 | gpiov2 → gpiov2 OUT | rise | 0.000 | 0.002 | 0.113 | 0.289 | 29.6 |
| tt | met3_l4000_w3 | gpiov2 → gpiov2 OUT | fall | 0.000 | 0.002 | 0.096 | 0.245 | 26.1 |

| corner | line | path | edge | model delay | model slew | lumped C delay | lumped C slew | wire share (%) |
|---|---|---|---|---|---|---|---|---|
| ss | met3_l803_w0p5 | buf_8 → a21oi_2 A1 | rise | 0.000 | 0.011 | 0.242 | 0.266 | 50.8 |
| ss | met3_l803_w0p5 | buf_8 → a21oi_2 A1 | fall | 0.002 | 0.009 | 0.255 | 0.368 | 33.1 |
| ss | met3_l803_w3 | buf_8 → a21oi_2 A1 | rise | 0.002 | 0.005 | 0.038 | 0.039 | 58.2 |
| ss | met3_l803_w3 | buf_8 → a21oi_2 A1 | fall | 0.001 | 0.005 | 0.043 | 0.054 | 38.4 |
| ss | met3_l1000_w0p5 | buf_8 → a21oi_2 A1 | rise | 0.001 | 0.013 | 0.325 | 0.344 | 56.1 |
| ss | met3_l1000_w0p5 | buf_8 → a21oi_2 A1 | fall | 0.004 | 0.011 | 0.355 | 0.496 | 37.2 |
| ss | met3_l1000_w3 | buf_8 → a21oi_2 A1 | rise | 0.002 | 0.006 | 0.051 | 0.050 | 63.2 |
| ss | met3_l1000_w3 | buf_8 → a21oi_2 A1 | fall | 0.001 | 0.006 | 0.060 | 0.069 | 42.6 |
| ss | met3_l1600_w0p5 | buf_8 → a21oi_2 A1 | rise | 0.006 | 0.016 | 0.600 | 0.566 | 67.1 |
| ss | met3_l1600_w0p5 | buf_8 → a21oi_2 A1 | fall | 0.010 | 0.014 | 0.709 | 0.921 | 47.1 |
| ss | met3_l1600_w3 | buf_8 → a21oi_2 A1 | rise | 0.003 | 0.007 | 0.093 | 0.077 | 73.1 |
| ss | met3_l1600_w3 | buf_8 → a21oi_2 A1 | fall | 0.001 | 0.007 | 0.120 | 0.122 | 52.4 |
| ss | met3_l2400_w0p5 | buf_8 → a21oi_2 A1 | rise | 0.004 | 0.012 | 0.992 | 0.853 | 75.6 |
| ss | met3_l2400_w0p5 | buf_8 → a21oi_2 A1 | fall | 0.010 | 0.007 | 1.256 | 1.552 | 56.6 |
| ss | met3_l2400_w3 | buf_8 → a21oi_2 A1 | rise | 0.004 | 0.007 | 0.153 | 0.117 | 80.2 |
| ss | met3_l2400_w3 | buf_8 → a21oi_2 A1 | fall | 0.002 | 0.007 | 0.213 | 0.194 | 61.2 |
| ss | met3_l3200_w0p5 | buf_8 → a21oi_2 A1 | rise | 0.003 | 0.009 | 1.388 | 1.163 | 80.7 |
| ss | met3_l3200_w0p5 | buf_8 → a21oi_2 A1 | fall | 0.011 | 0.001 | 1.840 | 2.228 | 63.5 |
| ss | met3_l3200_w3 | buf_8 → a21oi_2 A1 | rise | 0.004 | 0.007 | 0.215 | 0.157 | 84.3 |
| ss | met3_l3200_w3 | buf_8 → a21oi_2 A1 | fall | 0.002 | 0.007 | 0.313 | 0.267 | 67.3 |
| ss | met3_l4000_w0p5 | buf_8 → a21oi_2 A1 | rise | 0.004 | 0.007 | 1.778 | 1.479 | 84.2 |
| ss | met3_l4000_w0p5 | buf_8 → a21oi_2 A1 | fall | 0.012 | 0.006 | 2.437 | 2.933 | 68.8 |
| ss | met3_l4000_w3 | buf_8 → a21oi_2 A1 | rise | 0.005 | 0.007 | 0.277 | 0.198 | 87.1 |
| ss | met3_l4000_w3 | buf_8 → a21oi_2 A1 | fall | 0.003 | 0.007 | 0.418 | 0.341 | 71.7 |
| ss | met3_l803_w0p5 | buf_8 → a21oi_2 A2 | rise | 0.000 | 0.011 | 0.245 | 0.264 | 50.7 |
| ss | met3_l803_w0p5 | buf_8 → a21oi_2 A2 | fall | 0.002 | 0.009 | 0.256 | 0.374 | 32.9 |
| ss | met3_l803_w3 | buf_8 → a21oi_2 A2 | rise | 0.002 | 0.005 | 0.039 | 0.038 | 58.1 |
| ss | met3_l803_w3 | buf_8 → a21oi_2 A2 | fall | 0.001 | 0.005 | 0.043 | 0.054 | 38.2 |
| ss | met3_l1000_w0p5 | buf_8 → a21oi_2 A2 | rise | 0.001 | 0.013 | 0.328 | 0.340 | 56.0 |
| ss | met3_l1000_w0p5 | buf_8 → a21oi_2 A2 | fall | 0.004 | 0.011 | 0.356 | 0.504 | 37.0 |
| ss | met3_l1000_w3 | buf_8 → a21oi_2 A2 | rise | 0.002 | 0.006 | 0.052 | 0.049 | 63.1 |
| ss | met3_l1000_w3 | buf_8 → a21oi_2 A2 | fall | 0.001 | 0.006 | 0.060 | 0.071 | 42.4 |
| ss | met3_l1600_w0p5 | buf_8 → a21oi_2 A2 | rise | 0.006 | 0.016 | 0.605 | 0.563 | 67.0 |
| ss | met3_l1600_w0p5 | buf_8 → a21oi_2 A2 | fall | 0.010 | 0.013 | 0.711 | 0.933 | 46.9 |
| ss | met3_l1600_w3 | buf_8 → a21oi_2 A2 | rise | 0.003 | 0.007 | 0.094 | 0.077 | 73.0 |
| ss | met3_l1600_w3 | buf_8 → a21oi_2 A2 | fall | 0.001 | 0.007 | 0.121 | 0.123 | 52.3 |
| ss | met3_l2400_w0p5 | buf_8 → a21oi_2 A2 | rise | 0.004 | 0.012 | 0.998 | 0.855 | 75.5 |
| ss | met3_l2400_w0p5 | buf_8 → a21oi_2 A2 | fall | 0.010 | 0.007 | 1.258 | 1.558 | 56.4 |
| ss | met3_l2400_w3 | buf_8 → a21oi_2 A2 | rise | 0.004 | 0.007 | 0.154 | 0.117 | 80.1 |
| ss | met3_l2400_w3 | buf_8 → a21oi_2 A2 | fall | 0.002 | 0.007 | 0.213 | 0.193 | 61.1 |
| ss | met3_l3200_w0p5 | buf_8 → a21oi_2 A2 | rise | 0.003 | 0.009 | 1.394 | 1.164 | 80.6 |
| ss | met3_l3200_w0p5 | buf_8 → a21oi_2 A2 | fall | 0.011 | 0.001 | 1.842 | 2.224 | 63.4 |
| ss | met3_l3200_w3 | buf_8 → a21oi_2 A2 | rise | 0.004 | 0.007 | 0.215 | 0.157 | 84.3 |
| ss | met3_l3200_w3 | buf_8 → a21oi_2 A2 | fall | 0.002 | 0.007 | 0.313 | 0.265 | 67.2 |
| ss | met3_l4000_w0p5 | buf_8 → a21oi_2 A2 | rise | 0.004 | 0.007 | 1.784 | 1.481 | 84.1 |
| ss | met3_l4000_w0p5 | buf_8 → a21oi_2 A2 | fall | 0.012 | 0.006 | 2.439 | 2.918 | 68.7 |
| ss | met3_l4000_w3 | buf_8 → a21oi_2 A2 | rise | 0.005 | 0.007 | 0.277 | 0.198 | 87.0 |
| ss | met3_l4000_w3 | buf_8 → a21oi_2 A2 | fall | 0.003 | 0.007 | 0.418 | 0.338 | 71.6 |
| ss | met3_l803_w0p5 | buf_8 → a21oi_2 B1 | rise | 0.000 | 0.011 | 0.246 | 0.259 | 51.1 |
| ss | met3_l803_w0p5 | buf_8 → a21oi_2 B1 | fall | 0.002 | 0.009 | 0.255 | 0.372 | 33.1 |
| ss | met3_l803_w3 | buf_8 → a21oi_2 B1 | rise | 0.002 | 0.005 | 0.039 | 0.036 | 58.4 |
| ss | met3_l803_w3 | buf_8 → a21oi_2 B1 | fall | 0.001 | 0.005 | 0.043 | 0.054 | 38.4 |
| ss | met3_l1000_w0p5 | buf_8 → a21oi_2 B1 | rise | 0.001 | 0.012 | 0.329 | 0.328 | 56.3 |
| ss | met3_l1000_w0p5 | buf_8 → a21oi_2 B1 | fall | 0.004 | 0.011 | 0.354 | 0.503 | 37.2 |
| ss | met3_l1000_w3 | buf_8 → a21oi_2 B1 | rise | 0.002 | 0.006 | 0.052 | 0.046 | 63.4 |
| ss | met3_l1000_w3 | buf_8 → a21oi_2 B1 | fall | 0.001 | 0.006 | 0.060 | 0.071 | 42.6 |
| ss | met3_l1600_w0p5 | buf_8 → a21oi_2 B1 | rise | 0.005 | 0.016 | 0.606 | 0.546 | 67.3 |
| ss | met3_l1600_w0p5 | buf_8 → a21oi_2 B1 | fall | 0.010 | 0.014 | 0.709 | 0.941 | 47.1 |
| ss | met3_l1600_w3 | buf_8 → a21oi_2 B1 | rise | 0.003 | 0.007 | 0.094 | 0.076 | 73.2 |
| ss | met3_l1600_w3 | buf_8 → a21oi_2 B1 | fall | 0.001 | 0.007 | 0.120 | 0.125 | 52.4 |
| ss | met3_l2400_w0p5 | buf_8 → a21oi_2 B1 | rise | 0.004 | 0.012 | 0.999 | 0.848 | 75.7 |
| ss | met3_l2400_w0p5 | buf_8 → a21oi_2 B1 | fall | 0.010 | 0.007 | 1.256 | 1.579 | 56.5 |
| ss | met3_l2400_w3 | buf_8 → a21oi_2 B1 | rise | 0.004 | 0.007 | 0.154 | 0.116 | 80.3 |
| ss | met3_l2400_w3 | buf_8 → a21oi_2 B1 | fall | 0.002 | 0.007 | 0.213 | 0.197 | 61.2 |
| ss | met3_l3200_w0p5 | buf_8 → a21oi_2 B1 | rise | 0.003 | 0.009 | 1.395 | 1.159 | 80.8 |
| ss | met3_l3200_w0p5 | buf_8 → a21oi_2 B1 | fall | 0.011 | 0.001 | 1.840 | 2.257 | 63.5 |
| ss | met3_l3200_w3 | buf_8 → a21oi_2 B1 | rise | 0.004 | 0.007 | 0.216 | 0.157 | 84.4 |
| ss | met3_l3200_w3 | buf_8 → a21oi_2 B1 | fall | 0.002 | 0.007 | 0.313 | 0.271 | 67.3 |
| ss | met3_l4000_w0p5 | buf_8 → a21oi_2 B1 | rise | 0.004 | 0.007 | 1.785 | 1.477 | 84.3 |
| ss | met3_l4000_w0p5 | buf_8 → a21oi_2 B1 | fall | 0.012 | 0.006 | 2.437 | 2.964 | 68.8 |
| ss | met3_l4000_w3 | buf_8 → a21oi_2 B1 | rise | 0.005 | 0.007 | 0.278 | 0.198 | 87.1 |
| ss | met3_l4000_w3 | buf_8 → a21oi_2 B1 | fall | 0.003 | 0.007 | 0.418 | 0.343 | 71.7 |
| ss | met3_l803_w0p5 | buf_8 → mux2_1 A0 | rise | 0.000 | 0.011 | 0.233 | 0.245 | 52.1 |
| ss | met3_l803_w0p5 | buf_8 → mux2_1 A0 | fall | 0.002 | 0.010 | 0.245 | 0.344 | 34.1 |
| ss | met3_l803_w3 | buf_8 → mux2_1 A0 | rise | 0.002 | 0.005 | 0.037 | 0.035 | 59.4 |
| ss | met3_l803_w3 | buf_8 → mux2_1 A0 | fall | 0.001 | 0.005 | 0.042 | 0.052 | 39.4 |
| ss | met3_l1000_w0p5 | buf_8 → mux2_1 A0 | rise | 0.001 | 0.013 | 0.314 | 0.317 | 57.3 |
| ss | met3_l1000_w0p5 | buf_8 → mux2_1 A0 | fall | 0.004 | 0.011 | 0.343 | 0.471 | 38.3 |
| ss | met3_l1000_w3 | buf_8 → mux2_1 A0 | rise | 0.002 | 0.006 | 0.050 | 0.046 | 64.3 |
| ss | met3_l1000_w3 | buf_8 → mux2_1 A0 | fall | 0.001 | 0.006 | 0.059 | 0.068 | 43.7 |
| ss | met3_l1600_w0p5 | buf_8 → mux2_1 A0 | rise | 0.006 | 0.017 | 0.588 | 0.540 | 68.1 |
| ss | met3_l1600_w0p5 | buf_8 → mux2_1 A0 | fall | 0.011 | 0.014 | 0.695 | 0.892 | 48.0 |
| ss | met3_l1600_w3 | buf_8 → mux2_1 A0 | rise | 0.003 | 0.007 | 0.092 | 0.076 | 74.0 |
| ss | met3_l1600_w3 | buf_8 → mux2_1 A0 | fall | 0.001 | 0.008 | 0.119 | 0.119 | 53.3 |
| ss | met3_l2400_w0p5 | buf_8 → mux2_1 A0 | rise | 0.004 | 0.013 | 0.978 | 0.846 | 76.4 |
| ss | met3_l2400_w0p5 | buf_8 → mux2_1 A0 | fall | 0.010 | 0.007 | 1.239 | 1.509 | 57.3 |
| ss | met3_l2400_w3 | buf_8 → mux2_1 A0 | rise | 0.004 | 0.007 | 0.152 | 0.116 | 80.9 |
| ss | met3_l2400_w3 | buf_8 → mux2_1 A0 | fall | 0.002 | 0.007 | 0.211 | 0.189 | 62.0 |
| ss | met3_l3200_w0p5 | buf_8 → mux2_1 A0 | rise | 0.003 | 0.010 | 1.373 | 1.159 | 81.4 |
| ss | met3_l3200_w0p5 | buf_8 → mux2_1 A0 | fall | 0.011 | 0.001 | 1.822 | 2.170 | 64.2 |
| ss | met3_l3200_w3 | buf_8 → mux2_1 A0 | rise | 0.004 | 0.007 | 0.213 | 0.157 | 84.9 |
| ss | met3_l3200_w3 | buf_8 → mux2_1 A0 | fall | 0.002 | 0.007 | 0.311 | 0.259 | 67.9 |
| ss | met3_l4000_w0p5 | buf_8 → mux2_1 A0 | rise | 0.004 | 0.007 | 1.763 | 1.479 | 84.7 |
| ss | met3_l4000_w0p5 | buf_8 → mux2_1 A0 | fall | 0.012 | 0.005 | 2.419 | 2.860 | 69.4 |
| ss | met3_l4000_w3 | buf_8 → mux2_1 A0 | rise | 0.005 | 0.007 | 0.275 | 0.198 | 87.5 |
| ss | met3_l4000_w3 | buf_8 → mux2_1 A0 | fall | 0.003 | 0.007 | 0.415 | 0.332 | 72.3 |
| ss | met3_l803_w0p5 | buf_8 → mux2_1 A1 | rise | 0.000 | 0.011 | 0.234 | 0.248 | 52.0 |
| ss | met3_l803_w0p5 | buf_8 → mux2_1 A1 | fall | 0.002 | 0.010 | 0.246 | 0.346 | 34.0 |
| ss | met3_l803_w3 | buf_8 → mux2_1 A1 | rise | 0.002 | 0.005 | 0.037 | 0.036 | 59.3 |
| ss | met3_l803_w3 | buf_8 → mux2_1 A1 | fall | 0.001 | 0.005 | 0.042 | 0.052 | 39.3 |
| ss | met3_l1000_w0p5 | buf_8 → mux2_1 A1 | rise | 0.001 | 0.013 | 0.315 | 0.320 | 57.2 |
| ss | met3_l1000_w0p5 | buf_8 → mux2_1 A1 | fall | 0.004 | 0.011 | 0.344 | 0.473 | 38.1 |
| ss | met3_l1000_w3 | buf_8 → mux2_1 A1 | rise | 0.002 | 0.006 | 0.050 | 0.046 | 64.2 |
| ss | met3_l1000_w3 | buf_8 → mux2_1 A1 | fall | 0.001 | 0.006 | 0.059 | 0.068 | 43.5 |
| ss | met3_l1600_w0p5 | buf_8 → mux2_1 A1 | rise | 0.006 | 0.016 | 0.589 | 0.544 | 68.0 |
| ss | met3_l1600_w0p5 | buf_8 → mux2_1 A1 | fall | 0.010 | 0.014 | 0.696 | 0.895 | 47.9 |
| ss | met3_l1600_w3 | buf_8 → mux2_1 A1 | rise | 0.003 | 0.007 | 0.092 | 0.076 | 73.9 |
| ss | met3_l1600_w3 | buf_8 → mux2_1 A1 | fall | 0.001 | 0.007 | 0.119 | 0.119 | 53.2 |
| ss | met3_l2400_w0p5 | buf_8 → mux2_1 A1 | rise | 0.004 | 0.013 | 0.980 | 0.852 | 76.3 |
| ss | met3_l2400_w0p5 | buf_8 → mux2_1 A1 | fall | 0.010 | 0.007 | 1.240 | 1.513 | 57.3 |
| ss | met3_l2400_w3 | buf_8 → mux2_1 A1 | rise | 0.004 | 0.007 | 0.152 | 0.117 | 80.8 |
| ss | met3_l2400_w3 | buf_8 → mux2_1 A1 | fall | 0.002 | 0.007 | 0.211 | 0.189 | 61.9 |
| ss | met3_l3200_w0p5 | buf_8 → mux2_1 A1 | rise | 0.003 | 0.010 | 1.375 | 1.166 | 81.3 |
| ss | met3_l3200_w0p5 | buf_8 → mux2_1 A1 | fall | 0.011 | 0.001 | 1.824 | 2.174 | 64.1 |
| ss | met3_l3200_w3 | buf_8 → mux2_1 A1 | rise | 0.004 | 0.007 | 0.213 | 0.158 | 84.8 |
| ss | met3_l3200_w3 | buf_8 → mux2_1 A1 | fall | 0.002 | 0.007 | 0.311 | 0.260 | 67.9 |
| ss | met3_l4000_w0p5 | buf_8 → mux2_1 A1 | rise | 0.004 | 0.007 | 1.764 | 1.484 | 84.7 |
| ss | met3_l4000_w0p5 | buf_8 → mux2_1 A1 | fall | 0.012 | 0.005 | 2.420 | 2.864 | 69.3 |
| ss | met3_l4000_w3 | buf_8 → mux2_1 A1 | rise | 0.005 | 0.007 | 0.275 | 0.198 | 87.5 |
| ss | met3_l4000_w3 | buf_8 → mux2_1 A1 | fall | 0.003 | 0.007 | 0.415 | 0.332 | 72.3 |
| ss | met3_l803_w0p5 | buf_8 → mux2_1 S | rise | 0.000 | 0.011 | 0.239 | 0.270 | 51.3 |
| ss | met3_l803_w0p5 | buf_8 → mux2_1 S | fall | 0.002 | 0.009 | 0.252 | 0.359 | 33.3 |
| ss | met3_l803_w3 | buf_8 → mux2_1 S | rise | 0.002 | 0.005 | 0.038 | 0.039 | 58.6 |
| ss | met3_l803_w3 | buf_8 → mux2_1 S | fall | 0.001 | 0.005 | 0.043 | 0.054 | 38.6 |
| ss | met3_l1000_w0p5 | buf_8 → mux2_1 S | rise | 0.001 | 0.013 | 0.322 | 0.345 | 56.6 |
| ss | met3_l1000_w0p5 | buf_8 → mux2_1 S | fall | 0.004 | 0.011 | 0.351 | 0.487 | 37.4 |
| ss | met3_l1000_w3 | buf_8 → mux2_1 S | rise | 0.002 | 0.006 | 0.051 | 0.049 | 63.6 |
| ss | met3_l1000_w3 | buf_8 → mux2_1 S | fall | 0.001 | 0.006 | 0.060 | 0.070 | 42.9 |
| ss | met3_l1600_w0p5 | buf_8 → mux2_1 S | rise | 0.006 | 0.016 | 0.597 | 0.568 | 67.5 |
| ss | met3_l1600_w0p5 | buf_8 → mux2_1 S | fall | 0.010 | 0.014 | 0.705 | 0.912 | 47.3 |
| ss | met3_l1600_w3 | buf_8 → mux2_1 S | rise | 0.003 | 0.007 | 0.093 | 0.078 | 73.4 |
| ss | met3_l1600_w3 | buf_8 → mux2_1 S | fall | 0.001 | 0.007 | 0.120 | 0.121 | 52.6 |
| ss | met3_l2400_w0p5 | buf_8 → mux2_1 S | rise | 0.004 | 0.012 | 0.989 | 0.869 | 75.9 |
| ss | met3_l2400_w0p5 | buf_8 → mux2_1 S | fall | 0.010 | 0.007 | 1.250 | 1.535 | 56.7 |
| ss | met3_l2400_w3 | buf_8 → mux2_1 S | rise | 0.004 | 0.007 | 0.153 | 0.118 | 80.4 |
| ss | met3_l2400_w3 | buf_8 → mux2_1 S | fall | 0.002 | 0.007 | 0.212 | 0.191 | 61.4 |
| ss | met3_l3200_w0p5 | buf_8 → mux2_1 S | rise | 0.003 | 0.009 | 1.385 | 1.178 | 81.0 |
| ss | met3_l3200_w0p5 | buf_8 → mux2_1 S | fall | 0.011 | 0.001 | 1.834 | 2.200 | 63.6 |
| ss | met3_l3200_w3 | buf_8 → mux2_1 S | rise | 0.004 | 0.007 | 0.214 | 0.159 | 84.5 |
| ss | met3_l3200_w3 | buf_8 → mux2_1 S | fall | 0.002 | 0.007 | 0.312 | 0.263 | 67.4 |
| ss | met3_l4000_w0p5 | buf_8 → mux2_1 S | rise | 0.004 | 0.007 | 1.774 | 1.493 | 84.4 |
| ss | met3_l4000_w0p5 | buf_8 → mux2_1 S | fall | 0.012 | 0.005 | 2.431 | 2.894 | 68.9 |
| ss | met3_l4000_w3 | buf_8 → mux2_1 S | rise | 0.005 | 0.007 | 0.276 | 0.199 | 87.2 |
| ss | met3_l4000_w3 | buf_8 → mux2_1 S | fall | 0.003 | 0.007 | 0.417 | 0.335 | 71.9 |
| ss | met3_l803_w0p5 | buf_8 → gpiov2 OUT | rise | 0.000 | 0.010 | 0.262 | 0.283 | 48.4 |
| ss | met3_l803_w0p5 | buf_8 → gpiov2 OUT | fall | 0.002 | 0.008 | 0.277 | 0.410 | 31.1 |
| ss | met3_l803_w3 | buf_8 → gpiov2 OUT | rise | 0.002 | 0.005 | 0.041 | 0.040 | 55.9 |
| ss | met3_l803_w3 | buf_8 → gpiov2 OUT | fall | 0.001 | 0.004 | 0.046 | 0.058 | 36.3 |
| ss | met3_l1000_w0p5 | buf_8 → gpiov2 OUT | rise | 0.001 | 0.012 | 0.347 | 0.359 | 53.8 |
| ss | met3_l1000_w0p5 | buf_8 → gpiov2 OUT | fall | 0.003 | 0.010 | 0.379 | 0.542 | 35.3 |
| ss | met3_l1000_w3 | buf_8 → gpiov2 OUT | rise | 0.002 | 0.006 | 0.054 | 0.050 | 61.1 |
| ss | met3_l1000_w3 | buf_8 → gpiov2 OUT | fall | 0.001 | 0.005 | 0.063 | 0.075 | 40.7 |
| ss | met3_l1600_w0p5 | buf_8 → gpiov2 OUT | rise | 0.005 | 0.015 | 0.626 | 0.590 | 65.2 |
| ss | met3_l1600_w0p5 | buf_8 → gpiov2 OUT | fall | 0.010 | 0.012 | 0.741 | 0.979 | 45.3 |
| ss | met3_l1600_w3 | buf_8 → gpiov2 OUT | rise | 0.003 | 0.007 | 0.096 | 0.081 | 71.3 |
| ss | met3_l1600_w3 | buf_8 → gpiov2 OUT | fall | 0.001 | 0.007 | 0.124 | 0.128 | 50.7 |
| ss | met3_l2400_w0p5 | buf_8 → gpiov2 OUT | rise | 0.004 | 0.012 | 1.021 | 0.912 | 74.0 |
| ss | met3_l2400_w0p5 | buf_8 → gpiov2 OUT | fall | 0.010 | 0.006 | 1.292 | 1.611 | 55.0 |
| ss | met3_l2400_w3 | buf_8 → gpiov2 OUT | rise | 0.004 | 0.007 | 0.156 | 0.123 | 78.8 |
| ss | met3_l2400_w3 | buf_8 → gpiov2 OUT | fall | 0.002 | 0.007 | 0.218 | 0.198 | 59.7 |
| ss | met3_l3200_w0p5 | buf_8 → gpiov2 OUT | rise | 0.003 | 0.009 | 1.417 | 1.228 | 79.4 |
| ss | met3_l3200_w0p5 | buf_8 → gpiov2 OUT | fall | 0.011 | 0.000 | 1.879 | 2.283 | 62.2 |
| ss | met3_l3200_w3 | buf_8 → gpiov2 OUT | rise | 0.004 | 0.007 | 0.218 | 0.160 | 83.2 |
| ss | met3_l3200_w3 | buf_8 → gpiov2 OUT | fall | 0.002 | 0.007 | 0.318 | 0.270 | 66.0 |
| ss | met3_l4000_w0p5 | buf_8 → gpiov2 OUT | rise | 0.004 | 0.006 | 1.806 | 1.518 | 83.1 |
| ss | met3_l4000_w0p5 | buf_8 → gpiov2 OUT | fall | 0.012 | 0.006 | 2.476 | 2.982 | 67.6 |
| ss | met3_l4000_w3 | buf_8 → gpiov2 OUT | rise | 0.005 | 0.007 | 0.281 | 0.200 | 86.1 |
| ss | met3_l4000_w3 | buf_8 → gpiov2 OUT | fall | 0.003 | 0.007 | 0.423 | 0.344 | 70.6 |
| ss | met3_l803_w0p5 | clkbuf_4 → a21oi_2 A1 | rise | 0.003 | 0.010 | 0.135 | 0.145 | 56.0 |
| ss | met3_l803_w0p5 | clkbuf_4 → a21oi_2 A1 | fall | 0.002 | 0.010 | 0.130 | 0.129 | 50.1 |
| ss | met3_l803_w3 | clkbuf_4 → a21oi_2 A1 | rise | 0.003 | 0.005 | 0.021 | 0.020 | 63.3 |
| ss | met3_l803_w3 | clkbuf_4 → a21oi_2 A1 | fall | 0.002 | 0.005 | 0.021 | 0.019 | 57.3 |
| ss | met3_l1000_w0p5 | clkbuf_4 → a21oi_2 A1 | rise | 0.003 | 0.012 | 0.180 | 0.175 | 61.0 |
| ss | met3_l1000_w0p5 | clkbuf_4 → a21oi_2 A1 | fall | 0.002 | 0.012 | 0.176 | 0.165 | 55.1 |
| ss | met3_l1000_w3 | clkbuf_4 → a21oi_2 A1 | rise | 0.003 | 0.006 | 0.028 | 0.024 | 68.0 |
| ss | met3_l1000_w3 | clkbuf_4 → a21oi_2 A1 | fall | 0.003 | 0.006 | 0.028 | 0.023 | 62.1 |
| ss | met3_l1600_w0p5 | clkbuf_4 → a21oi_2 A1 | rise | 0.002 | 0.014 | 0.330 | 0.280 | 71.2 |
| ss | met3_l1600_w0p5 | clkbuf_4 → a21oi_2 A1 | fall | 0.000 | 0.014 | 0.330 | 0.279 | 65.5 |
| ss | met3_l1600_w3 | clkbuf_4 → a21oi_2 A1 | rise | 0.004 | 0.007 | 0.051 | 0.039 | 77.0 |
| ss | met3_l1600_w3 | clkbuf_4 → a21oi_2 A1 | fall | 0.003 | 0.007 | 0.052 | 0.038 | 71.8 |
| ss | met3_l2400_w0p5 | clkbuf_4 → a21oi_2 A1 | rise | 0.003 | 0.013 | 0.537 | 0.427 | 78.7 |
| ss | met3_l2400_w0p5 | clkbuf_4 → a21oi_2 A1 | fall | 0.002 | 0.013 | 0.548 | 0.424 | 73.8 |
| ss | met3_l2400_w3 | clkbuf_4 → a21oi_2 A1 | rise | 0.005 | 0.007 | 0.081 | 0.059 | 83.2 |
| ss | met3_l2400_w3 | clkbuf_4 → a21oi_2 A1 | fall | 0.004 | 0.007 | 0.085 | 0.056 | 79.0 |
| ss | met3_l3200_w0p5 | clkbuf_4 → a21oi_2 A1 | rise | 0.003 | 0.011 | 0.746 | 0.576 | 83.2 |
| ss | met3_l3200_w0p5 | clkbuf_4 → a21oi_2 A1 | fall | 0.002 | 0.011 | 0.772 | 0.571 | 79.0 |
| ss | met3_l3200_w3 | clkbuf_4 → a21oi_2 A1 | rise | 0.005 | 0.007 | 0.113 | 0.079 | 86.8 |
| ss | met3_l3200_w3 | clkbuf_4 → a21oi_2 A1 | fall | 0.005 | 0.007 | 0.119 | 0.074 | 83.3 |
| ss | met3_l4000_w0p5 | clkbuf_4 → a21oi_2 A1 | rise | 0.003 | 0.010 | 0.954 | 0.727 | 86.2 |
| ss | met3_l4000_w0p5 | clkbuf_4 → a21oi_2 A1 | fall | 0.002 | 0.010 | 0.996 | 0.719 | 82.5 |
| ss | met3_l4000_w3 | clkbuf_4 → a21oi_2 A1 | rise | 0.005 | 0.007 | 0.144 | 0.099 | 89.2 |
| ss | met3_l4000_w3 | clkbuf_4 → a21oi_2 A1 | fall | 0.005 | 0.007 | 0.154 | 0.093 | 86.1 |
| ss | met3_l803_w0p5 | clkbuf_4 → a21oi_2 A2 | rise | 0.003 | 0.010 | 0.137 | 0.143 | 55.7 |
| ss | met3_l803_w0p5 | clkbuf_4 → a21oi_2 A2 | fall | 0.002 | 0.010 | 0.131 | 0.129 | 49.8 |
| ss | met3_l803_w3 | clkbuf_4 → a21oi_2 A2 | rise | 0.003 | 0.005 | 0.022 | 0.019 | 63.1 |
| ss | met3_l803_w3 | clkbuf_4 → a21oi_2 A2 | fall | 0.002 | 0.005 | 0.021 | 0.018 | 57.0 |
| ss | met3_l1000_w0p5 | clkbuf_4 → a21oi_2 A2 | rise | 0.003 | 0.012 | 0.183 | 0.175 | 60.8 |
| ss | met3_l1000_w0p5 | clkbuf_4 → a21oi_2 A2 | fall | 0.002 | 0.011 | 0.177 | 0.164 | 54.8 |
| ss | met3_l1000_w3 | clkbuf_4 → a21oi_2 A2 | rise | 0.003 | 0.006 | 0.029 | 0.024 | 67.8 |
| ss | met3_l1000_w3 | clkbuf_4 → a21oi_2 A2 | fall | 0.003 | 0.006 | 0.028 | 0.023 | 61.9 |
| ss | met3_l1600_w0p5 | clkbuf_4 → a21oi_2 A2 | rise | 0.002 | 0.014 | 0.333 | 0.281 | 71.0 |
| ss | met3_l1600_w0p5 | clkbuf_4 → a21oi_2 A2 | fall | 0.000 | 0.014 | 0.331 | 0.271 | 65.3 |
| ss | met3_l1600_w3 | clkbuf_4 → a21oi_2 A2 | rise | 0.004 | 0.007 | 0.051 | 0.039 | 76.8 |
| ss | met3_l1600_w3 | clkbuf_4 → a21oi_2 A2 | fall | 0.003 | 0.007 | 0.052 | 0.037 | 71.6 |
| ss | met3_l2400_w0p5 | clkbuf_4 → a21oi_2 A2 | rise | 0.003 | 0.013 | 0.540 | 0.428 | 78.6 |
| ss | met3_l2400_w0p5 | clkbuf_4 → a21oi_2 A2 | fall | 0.002 | 0.012 | 0.549 | 0.418 | 73.7 |
| ss | met3_l2400_w3 | clkbuf_4 → a21oi_2 A2 | rise | 0.005 | 0.007 | 0.082 | 0.059 | 83.1 |
| ss | met3_l2400_w3 | clkbuf_4 → a21oi_2 A2 | fall | 0.004 | 0.007 | 0.085 | 0.057 | 78.9 |
| ss | met3_l3200_w0p5 | clkbuf_4 → a21oi_2 A2 | rise | 0.003 | 0.011 | 0.748 | 0.577 | 83.1 |
| ss | met3_l3200_w0p5 | clkbuf_4 → a21oi_2 A2 | fall | 0.002 | 0.011 | 0.773 | 0.574 | 78.9 |
| ss | met3_l3200_w3 | clkbuf_4 → a21oi_2 A2 | rise | 0.005 | 0.007 | 0.113 | 0.079 | 86.7 |
| ss | met3_l3200_w3 | clkbuf_4 → a21oi_2 A2 | fall | 0.005 | 0.007 | 0.119 | 0.075 | 83.2 |
| ss | met3_l4000_w0p5 | clkbuf_4 → a21oi_2 A2 | rise | 0.003 | 0.010 | 0.957 | 0.728 | 86.1 |
| ss | met3_l4000_w0p5 | clkbuf_4 → a21oi_2 A2 | fall | 0.002 | 0.010 | 0.997 | 0.726 | 82.4 |
| ss | met3_l4000_w3 | clkbuf_4 → a21oi_2 A2 | rise | 0.005 | 0.007 | 0.145 | 0.100 | 89.1 |
| ss | met3_l4000_w3 | clkbuf_4 → a21oi_2 A2 | fall | 0.005 | 0.007 | 0.154 | 0.093 | 86.0 |
| ss | met3_l803_w0p5 | clkbuf_4 → a21oi_2 B1 | rise | 0.003 | 0.010 | 0.137 | 0.136 | 56.2 |
| ss | met3_l803_w0p5 | clkbuf_4 → a21oi_2 B1 | fall | 0.002 | 0.010 | 0.130 | 0.136 | 50.1 |
| ss | met3_l803_w3 | clkbuf_4 → a21oi_2 B1 | rise | 0.003 | 0.005 | 0.022 | 0.019 | 63.4 |
| ss | met3_l803_w3 | clkbuf_4 → a21oi_2 B1 | fall | 0.002 | 0.005 | 0.021 | 0.019 | 57.3 |
| ss | met3_l1000_w0p5 | clkbuf_4 → a21oi_2 B1 | rise | 0.003 | 0.012 | 0.184 | 0.171 | 61.2 |
| ss | met3_l1000_w0p5 | clkbuf_4 → a21oi_2 B1 | fall | 0.002 | 0.011 | 0.176 | 0.173 | 55.0 |
| ss | met3_l1000_w3 | clkbuf_4 → a21oi_2 B1 | rise | 0.003 | 0.006 | 0.029 | 0.024 | 68.1 |
| ss | met3_l1000_w3 | clkbuf_4 → a21oi_2 B1 | fall | 0.003 | 0.006 | 0.028 | 0.024 | 62.1 |
| ss | met3_l1600_w0p5 | clkbuf_4 → a21oi_2 B1 | rise | 0.002 | 0.014 | 0.333 | 0.279 | 71.3 |
| ss | met3_l1600_w0p5 | clkbuf_4 → a21oi_2 B1 | fall | 0.000 | 0.014 | 0.330 | 0.284 | 65.5 |
| ss | met3_l1600_w3 | clkbuf_4 → a21oi_2 B1 | rise | 0.004 | 0.007 | 0.051 | 0.039 | 77.1 |
| ss | met3_l1600_w3 | clkbuf_4 → a21oi_2 B1 | fall | 0.003 | 0.007 | 0.052 | 0.037 | 71.8 |
| ss | met3_l2400_w0p5 | clkbuf_4 → a21oi_2 B1 | rise | 0.003 | 0.013 | 0.541 | 0.426 | 78.8 |
| ss | met3_l2400_w0p5 | clkbuf_4 → a21oi_2 B1 | fall | 0.002 | 0.012 | 0.549 | 0.414 | 73.8 |
| ss | met3_l2400_w3 | clkbuf_4 → a21oi_2 B1 | rise | 0.005 | 0.007 | 0.082 | 0.059 | 83.3 |
| ss | met3_l2400_w3 | clkbuf_4 → a21oi_2 B1 | fall | 0.004 | 0.007 | 0.085 | 0.055 | 79.0 |
| ss | met3_l3200_w0p5 | clkbuf_4 → a21oi_2 B1 | rise | 0.003 | 0.011 | 0.752 | 0.575 | 83.3 |
| ss | met3_l3200_w0p5 | clkbuf_4 → a21oi_2 B1 | fall | 0.002 | 0.011 | 0.772 | 0.559 | 79.0 |
| ss | met3_l3200_w3 | clkbuf_4 → a21oi_2 B1 | rise | 0.005 | 0.007 | 0.114 | 0.079 | 86.9 |
| ss | met3_l3200_w3 | clkbuf_4 → a21oi_2 B1 | fall | 0.005 | 0.007 | 0.119 | 0.074 | 83.3 |
| ss | met3_l4000_w0p5 | clkbuf_4 → a21oi_2 B1 | rise | 0.003 | 0.010 | 0.961 | 0.727 | 86.2 |
| ss | met3_l4000_w0p5 | clkbuf_4 → a21oi_2 B1 | fall | 0.002 | 0.010 | 0.996 | 0.712 | 82.5 |
| ss | met3_l4000_w3 | clkbuf_4 → a21oi_2 B1 | rise | 0.005 | 0.007 | 0.146 | 0.099 | 89.2 |
| ss | met3_l4000_w3 | clkbuf_4 → a21oi_2 B1 | fall | 0.005 | 0.007 | 0.154 | 0.092 | 86.1 |
| ss | met3_l803_w0p5 | clkbuf_4 → mux2_1 A0 | rise | 0.003 | 0.011 | 0.129 | 0.133 | 58.1 |
| ss | met3_l803_w0p5 | clkbuf_4 → mux2_1 A0 | fall | 0.002 | 0.010 | 0.125 | 0.117 | 51.9 |
| ss | met3_l803_w3 | clkbuf_4 → mux2_1 A0 | rise | 0.003 | 0.005 | 0.021 | 0.019 | 65.1 |
| ss | met3_l803_w3 | clkbuf_4 → mux2_1 A0 | fall | 0.002 | 0.005 | 0.020 | 0.017 | 58.9 |
| ss | met3_l1000_w0p5 | clkbuf_4 → mux2_1 A0 | rise | 0.003 | 0.012 | 0.174 | 0.169 | 63.0 |
| ss | met3_l1000_w0p5 | clkbuf_4 → mux2_1 A0 | fall | 0.002 | 0.012 | 0.171 | 0.150 | 56.7 |
| ss | met3_l1000_w3 | clkbuf_4 → mux2_1 A0 | rise | 0.003 | 0.006 | 0.028 | 0.024 | 69.7 |
| ss | met3_l1000_w3 | clkbuf_4 → mux2_1 A0 | fall | 0.003 | 0.006 | 0.028 | 0.021 | 63.6 |
| ss | met3_l1600_w0p5 | clkbuf_4 → mux2_1 A0 | rise | 0.001 | 0.015 | 0.322 | 0.279 | 72.7 |
| ss | met3_l1600_w0p5 | clkbuf_4 → mux2_1 A0 | fall | 0.000 | 0.014 | 0.323 | 0.254 | 66.9 |
| ss | met3_l1600_w3 | clkbuf_4 → mux2_1 A0 | rise | 0.004 | 0.007 | 0.050 | 0.039 | 78.2 |
| ss | met3_l1600_w3 | clkbuf_4 → mux2_1 A0 | fall | 0.003 | 0.007 | 0.051 | 0.035 | 73.0 |
| ss | met3_l2400_w0p5 | clkbuf_4 → mux2_1 A0 | rise | 0.003 | 0.013 | 0.528 | 0.429 | 79.9 |
| ss | met3_l2400_w0p5 | clkbuf_4 → mux2_1 A0 | fall | 0.002 | 0.013 | 0.541 | 0.398 | 74.9 |
| ss | met3_l2400_w3 | clkbuf_4 → mux2_1 A0 | rise | 0.005 | 0.007 | 0.081 | 0.059 | 84.2 |
| ss | met3_l2400_w3 | clkbuf_4 → mux2_1 A0 | fall | 0.004 | 0.007 | 0.084 | 0.054 | 79.9 |
| ss | met3_l3200_w0p5 | clkbuf_4 → mux2_1 A0 | rise | 0.003 | 0.012 | 0.737 | 0.574 | 84.1 |
| ss | met3_l3200_w0p5 | clkbuf_4 → mux2_1 A0 | fall | 0.002 | 0.011 | 0.765 | 0.547 | 79.9 |
| ss | met3_l3200_w3 | clkbuf_4 → mux2_1 A0 | rise | 0.005 | 0.007 | 0.112 | 0.079 | 87.6 |
| ss | met3_l3200_w3 | clkbuf_4 → mux2_1 A0 | fall | 0.005 | 0.007 | 0.118 | 0.073 | 84.0 |
| ss | met3_l4000_w0p5 | clkbuf_4 → mux2_1 A0 | rise | 0.003 | 0.010 | 0.945 | 0.725 | 87.0 |
| ss | met3_l4000_w0p5 | clkbuf_4 → mux2_1 A0 | fall | 0.002 | 0.010 | 0.988 | 0.702 | 83.3 |
| ss | met3_l4000_w3 | clkbuf_4 → mux2_1 A0 | rise | 0.005 | 0.007 | 0.143 | 0.099 | 89.8 |
| ss | met3_l4000_w3 | clkbuf_4 → mux2_1 A0 | fall | 0.005 | 0.007 | 0.153 | 0.092 | 86.7 |
| ss | met3_l803_w0p5 | clkbuf_4 → mux2_1 A1 | rise | 0.003 | 0.011 | 0.130 | 0.135 | 57.9 |
| ss | met3_l803_w0p5 | clkbuf_4 → mux2_1 A1 | fall | 0.002 | 0.010 | 0.126 | 0.117 | 51.7 |
| ss | met3_l803_w3 | clkbuf_4 → mux2_1 A1 | rise | 0.003 | 0.005 | 0.021 | 0.019 | 65.0 |
| ss | met3_l803_w3 | clkbuf_4 → mux2_1 A1 | fall | 0.002 | 0.005 | 0.020 | 0.017 | 58.7 |
| ss | met3_l1000_w0p5 | clkbuf_4 → mux2_1 A1 | rise | 0.003 | 0.012 | 0.175 | 0.172 | 62.8 |
| ss | met3_l1000_w0p5 | clkbuf_4 → mux2_1 A1 | fall | 0.002 | 0.012 | 0.171 | 0.151 | 56.5 |
| ss | met3_l1000_w3 | clkbuf_4 → mux2_1 A1 | rise | 0.003 | 0.006 | 0.028 | 0.024 | 69.5 |
| ss | met3_l1000_w3 | clkbuf_4 → mux2_1 A1 | fall | 0.003 | 0.006 | 0.028 | 0.021 | 63.4 |
| ss | met3_l1600_w0p5 | clkbuf_4 → mux2_1 A1 | rise | 0.001 | 0.015 | 0.323 | 0.283 | 72.5 |
| ss | met3_l1600_w0p5 | clkbuf_4 → mux2_1 A1 | fall | 0.000 | 0.014 | 0.324 | 0.255 | 66.7 |
| ss | met3_l1600_w3 | clkbuf_4 → mux2_1 A1 | rise | 0.004 | 0.007 | 0.050 | 0.040 | 78.1 |
| ss | met3_l1600_w3 | clkbuf_4 → mux2_1 A1 | fall | 0.003 | 0.007 | 0.051 | 0.035 | 72.8 |
| ss | met3_l2400_w0p5 | clkbuf_4 → mux2_1 A1 | rise | 0.003 | 0.013 | 0.529 | 0.432 | 79.8 |
| ss | met3_l2400_w0p5 | clkbuf_4 → mux2_1 A1 | fall | 0.002 | 0.013 | 0.542 | 0.400 | 74.8 |
| ss | met3_l2400_w3 | clkbuf_4 → mux2_1 A1 | rise | 0.005 | 0.007 | 0.081 | 0.059 | 84.1 |
| ss | met3_l2400_w3 | clkbuf_4 → mux2_1 A1 | fall | 0.004 | 0.007 | 0.084 | 0.054 | 79.8 |
| ss | met3_l3200_w0p5 | clkbuf_4 → mux2_1 A1 | rise | 0.003 | 0.012 | 0.738 | 0.576 | 84.0 |
| ss | met3_l3200_w0p5 | clkbuf_4 → mux2_1 A1 | fall | 0.002 | 0.011 | 0.765 | 0.549 | 79.8 |
| ss | met3_l3200_w3 | clkbuf_4 → mux2_1 A1 | rise | 0.005 | 0.007 | 0.112 | 0.079 | 87.5 |
| ss | met3_l3200_w3 | clkbuf_4 → mux2_1 A1 | fall | 0.005 | 0.007 | 0.118 | 0.073 | 83.9 |
| ss | met3_l4000_w0p5 | clkbuf_4 → mux2_1 A1 | rise | 0.003 | 0.010 | 0.946 | 0.726 | 86.9 |
| ss | met3_l4000_w0p5 | clkbuf_4 → mux2_1 A1 | fall | 0.002 | 0.010 | 0.989 | 0.704 | 83.2 |
| ss | met3_l4000_w3 | clkbuf_4 → mux2_1 A1 | rise | 0.005 | 0.007 | 0.143 | 0.099 | 89.8 |
| ss | met3_l4000_w3 | clkbuf_4 → mux2_1 A1 | fall | 0.005 | 0.007 | 0.153 | 0.092 | 86.7 |
| ss | met3_l803_w0p5 | clkbuf_4 → mux2_1 S | rise | 0.003 | 0.011 | 0.133 | 0.146 | 56.7 |
| ss | met3_l803_w0p5 | clkbuf_4 → mux2_1 S | fall | 0.002 | 0.010 | 0.129 | 0.123 | 50.5 |
| ss | met3_l803_w3 | clkbuf_4 → mux2_1 S | rise | 0.003 | 0.005 | 0.021 | 0.020 | 63.9 |
| ss | met3_l803_w3 | clkbuf_4 → mux2_1 S | fall | 0.002 | 0.005 | 0.021 | 0.018 | 57.7 |
| ss | met3_l1000_w0p5 | clkbuf_4 → mux2_1 S | rise | 0.003 | 0.012 | 0.179 | 0.180 | 61.7 |
| ss | met3_l1000_w0p5 | clkbuf_4 → mux2_1 S | fall | 0.002 | 0.012 | 0.175 | 0.157 | 55.4 |
| ss | met3_l1000_w3 | clkbuf_4 → mux2_1 S | rise | 0.003 | 0.006 | 0.028 | 0.025 | 68.6 |
| ss | met3_l1000_w3 | clkbuf_4 → mux2_1 S | fall | 0.003 | 0.006 | 0.028 | 0.022 | 62.5 |
| ss | met3_l1600_w0p5 | clkbuf_4 → mux2_1 S | rise | 0.002 | 0.014 | 0.328 | 0.289 | 71.7 |
| ss | met3_l1600_w0p5 | clkbuf_4 → mux2_1 S | fall | 0.000 | 0.014 | 0.328 | 0.264 | 65.8 |
| ss | met3_l1600_w3 | clkbuf_4 → mux2_1 S | rise | 0.004 | 0.007 | 0.050 | 0.040 | 77.4 |
| ss | met3_l1600_w3 | clkbuf_4 → mux2_1 S | fall | 0.003 | 0.007 | 0.051 | 0.037 | 72.1 |
| ss | met3_l2400_w0p5 | clkbuf_4 → mux2_1 S | rise | 0.003 | 0.013 | 0.535 | 0.434 | 79.1 |
| ss | met3_l2400_w0p5 | clkbuf_4 → mux2_1 S | fall | 0.002 | 0.013 | 0.546 | 0.412 | 74.1 |
| ss | met3_l2400_w3 | clkbuf_4 → mux2_1 S | rise | 0.005 | 0.007 | 0.081 | 0.059 | 83.6 |
| ss | met3_l2400_w3 | clkbuf_4 → mux2_1 S | fall | 0.004 | 0.007 | 0.085 | 0.056 | 79.2 |
| ss | met3_l3200_w0p5 | clkbuf_4 → mux2_1 S | rise | 0.003 | 0.011 | 0.744 | 0.579 | 83.5 |
| ss | met3_l3200_w0p5 | clkbuf_4 → mux2_1 S | fall | 0.002 | 0.011 | 0.769 | 0.564 | 79.2 |
| ss | met3_l3200_w3 | clkbuf_4 → mux2_1 S | rise | 0.005 | 0.007 | 0.113 | 0.079 | 87.1 |
| ss | met3_l3200_w3 | clkbuf_4 → mux2_1 S | fall | 0.005 | 0.007 | 0.119 | 0.075 | 83.4 |
| ss | met3_l4000_w0p5 | clkbuf_4 → mux2_1 S | rise | 0.003 | 0.010 | 0.953 | 0.730 | 86.4 |
| ss | met3_l4000_w0p5 | clkbuf_4 → mux2_1 S | fall | 0.002 | 0.010 | 0.993 | 0.722 | 82.7 |
| ss | met3_l4000_w3 | clkbuf_4 → mux2_1 S | rise | 0.005 | 0.007 | 0.144 | 0.100 | 89.4 |
| ss | met3_l4000_w3 | clkbuf_4 → mux2_1 S | fall | 0.005 | 0.007 | 0.153 | 0.094 | 86.3 |
| ss | met3_l803_w0p5 | clkbuf_4 → gpiov2 OUT | rise | 0.003 | 0.010 | 0.146 | 0.156 | 52.5 |
| ss | met3_l803_w0p5 | clkbuf_4 → gpiov2 OUT | fall | 0.002 | 0.009 | 0.140 | 0.140 | 47.0 |
| ss | met3_l803_w3 | clkbuf_4 → gpiov2 OUT | rise | 0.003 | 0.005 | 0.023 | 0.022 | 60.1 |
| ss | met3_l803_w3 | clkbuf_4 → gpiov2 OUT | fall | 0.002 | 0.005 | 0.022 | 0.019 | 54.5 |
| ss | met3_l1000_w0p5 | clkbuf_4 → gpiov2 OUT | rise | 0.003 | 0.011 | 0.193 | 0.193 | 57.8 |
| ss | met3_l1000_w0p5 | clkbuf_4 → gpiov2 OUT | fall | 0.002 | 0.011 | 0.188 | 0.176 | 52.2 |
| ss | met3_l1000_w3 | clkbuf_4 → gpiov2 OUT | rise | 0.003 | 0.005 | 0.030 | 0.028 | 65.1 |
| ss | met3_l1000_w3 | clkbuf_4 → gpiov2 OUT | fall | 0.003 | 0.005 | 0.030 | 0.024 | 59.5 |
| ss | met3_l1600_w0p5 | clkbuf_4 → gpiov2 OUT | rise | 0.002 | 0.014 | 0.343 | 0.313 | 68.5 |
| ss | met3_l1600_w0p5 | clkbuf_4 → gpiov2 OUT | fall | 0.000 | 0.014 | 0.343 | 0.288 | 63.1 |
| ss | met3_l1600_w3 | clkbuf_4 → gpiov2 OUT | rise | 0.004 | 0.006 | 0.052 | 0.040 | 74.7 |
| ss | met3_l1600_w3 | clkbuf_4 → gpiov2 OUT | fall | 0.003 | 0.006 | 0.053 | 0.039 | 69.7 |
| ss | met3_l2400_w0p5 | clkbuf_4 → gpiov2 OUT | rise | 0.003 | 0.012 | 0.552 | 0.440 | 76.6 |
| ss | met3_l2400_w0p5 | clkbuf_4 → gpiov2 OUT | fall | 0.001 | 0.012 | 0.563 | 0.436 | 71.9 |
| ss | met3_l2400_w3 | clkbuf_4 → gpiov2 OUT | rise | 0.004 | 0.006 | 0.083 | 0.060 | 81.5 |
| ss | met3_l2400_w3 | clkbuf_4 → gpiov2 OUT | fall | 0.004 | 0.006 | 0.087 | 0.057 | 77.4 |
| ss | met3_l3200_w0p5 | clkbuf_4 → gpiov2 OUT | rise | 0.003 | 0.011 | 0.763 | 0.588 | 81.5 |
| ss | met3_l3200_w0p5 | clkbuf_4 → gpiov2 OUT | fall | 0.002 | 0.011 | 0.787 | 0.583 | 77.4 |
| ss | met3_l3200_w3 | clkbuf_4 → gpiov2 OUT | rise | 0.005 | 0.006 | 0.115 | 0.080 | 85.4 |
| ss | met3_l3200_w3 | clkbuf_4 → gpiov2 OUT | fall | 0.004 | 0.006 | 0.121 | 0.076 | 81.9 |
| ss | met3_l4000_w0p5 | clkbuf_4 → gpiov2 OUT | rise | 0.003 | 0.010 | 0.972 | 0.738 | 84.7 |
| ss | met3_l4000_w0p5 | clkbuf_4 → gpiov2 OUT | fall | 0.002 | 0.010 | 1.011 | 0.738 | 81.1 |
| ss | met3_l4000_w3 | clkbuf_4 → gpiov2 OUT | rise | 0.005 | 0.006 | 0.146 | 0.100 | 88.0 |
| ss | met3_l4000_w3 | clkbuf_4 → gpiov2 OUT | fall | 0.005 | 0.006 | 0.155 | 0.096 | 85.0 |
| ss | met3_l803_w0p5 | dlygate4sd3_1 → a21oi_2 A1 | rise | 0.005 | 0.010 | 0.037 | 0.035 | 60.7 |
| ss | met3_l803_w0p5 | dlygate4sd3_1 → a21oi_2 A1 | fall | 0.003 | 0.010 | 0.046 | 0.057 | 42.4 |
| ss | met3_l803_w3 | dlygate4sd3_1 → a21oi_2 A1 | rise | 0.003 | 0.005 | 0.006 | 0.005 | 68.2 |
| ss | met3_l803_w3 | dlygate4sd3_1 → a21oi_2 A1 | fall | 0.002 | 0.005 | 0.008 | 0.008 | 49.8 |
| ss | met3_l1000_w0p5 | dlygate4sd3_1 → a21oi_2 A1 | rise | 0.006 | 0.011 | 0.049 | 0.043 | 65.7 |
| ss | met3_l1000_w0p5 | dlygate4sd3_1 → a21oi_2 A1 | fall | 0.003 | 0.011 | 0.064 | 0.072 | 47.3 |
| ss | met3_l1000_w3 | dlygate4sd3_1 → a21oi_2 A1 | rise | 0.004 | 0.005 | 0.008 | 0.006 | 72.7 |
| ss | met3_l1000_w3 | dlygate4sd3_1 → a21oi_2 A1 | fall | 0.003 | 0.005 | 0.011 | 0.010 | 54.8 |
| ss | met3_l1600_w0p5 | dlygate4sd3_1 → a21oi_2 A1 | rise | 0.007 | 0.013 | 0.088 | 0.070 | 75.3 |
| ss | met3_l1600_w0p5 | dlygate4sd3_1 → a21oi_2 A1 | fall | 0.004 | 0.013 | 0.125 | 0.118 | 58.1 |
| ss | met3_l1600_w3 | dlygate4sd3_1 → a21oi_2 A1 | rise | 0.005 | 0.006 | 0.013 | 0.010 | 80.9 |
| ss | met3_l1600_w3 | dlygate4sd3_1 → a21oi_2 A1 | fall | 0.004 | 0.006 | 0.020 | 0.016 | 65.3 |
| ss | met3_l2400_w0p5 | dlygate4sd3_1 → a21oi_2 A1 | rise | 0.009 | 0.013 | 0.142 | 0.106 | 82.0 |
| ss | met3_l2400_w0p5 | dlygate4sd3_1 → a21oi_2 A1 | fall | 0.005 | 0.013 | 0.216 | 0.179 | 67.1 |
| ss | met3_l2400_w3 | dlygate4sd3_1 → a21oi_2 A1 | rise | 0.005 | 0.006 | 0.021 | 0.015 | 86.3 |
| ss | met3_l2400_w3 | dlygate4sd3_1 → a21oi_2 A1 | fall | 0.004 | 0.006 | 0.034 | 0.025 | 73.5 |
| ss | met3_l3200_w0p5 | dlygate4sd3_1 → a21oi_2 A1 | rise | 0.009 | 0.012 | 0.197 | 0.142 | 85.9 |
| ss | met3_l3200_w0p5 | dlygate4sd3_1 → a21oi_2 A1 | fall | 0.006 | 0.012 | 0.312 | 0.242 | 73.0 |
| ss | met3_l3200_w3 | dlygate4sd3_1 → a21oi_2 A1 | rise | 0.006 | 0.006 | 0.029 | 0.020 | 89.4 |
| ss | met3_l3200_w3 | dlygate4sd3_1 → a21oi_2 A1 | fall | 0.005 | 0.006 | 0.048 | 0.033 | 78.6 |
| ss | met3_l4000_w0p5 | dlygate4sd3_1 → a21oi_2 A1 | rise | 0.009 | 0.012 | 0.252 | 0.178 | 88.4 |
| ss | met3_l4000_w0p5 | dlygate4sd3_1 → a21oi_2 A1 | fall | 0.006 | 0.012 | 0.410 | 0.306 | 77.1 |
| ss | met3_l4000_w3 | dlygate4sd3_1 → a21oi_2 A1 | rise | 0.006 | 0.006 | 0.037 | 0.025 | 91.3 |
| ss | met3_l4000_w3 | dlygate4sd3_1 → a21oi_2 A1 | fall | 0.005 | 0.006 | 0.063 | 0.042 | 82.0 |
| ss | met3_l803_w0p5 | dlygate4sd3_1 → a21oi_2 A2 | rise | 0.005 | 0.010 | 0.038 | 0.035 | 60.6 |
| ss | met3_l803_w0p5 | dlygate4sd3_1 → a21oi_2 A2 | fall | 0.003 | 0.010 | 0.047 | 0.062 | 42.2 |
| ss | met3_l803_w3 | dlygate4sd3_1 → a21oi_2 A2 | rise | 0.003 | 0.005 | 0.006 | 0.005 | 68.1 |
| ss | met3_l803_w3 | dlygate4sd3_1 → a21oi_2 A2 | fall | 0.002 | 0.005 | 0.008 | 0.009 | 49.6 |
| ss | met3_l1000_w0p5 | dlygate4sd3_1 → a21oi_2 A2 | rise | 0.006 | 0.011 | 0.050 | 0.044 | 65.6 |
| ss | met3_l1000_w0p5 | dlygate4sd3_1 → a21oi_2 A2 | fall | 0.003 | 0.011 | 0.064 | 0.078 | 47.1 |
| ss | met3_l1000_w3 | dlygate4sd3_1 → a21oi_2 A2 | rise | 0.004 | 0.005 | 0.008 | 0.006 | 72.6 |
| ss | met3_l1000_w3 | dlygate4sd3_1 → a21oi_2 A2 | fall | 0.003 | 0.005 | 0.011 | 0.011 | 54.6 |
| ss | met3_l1600_w0p5 | dlygate4sd3_1 → a21oi_2 A2 | rise | 0.008 | 0.013 | 0.090 | 0.071 | 75.2 |
| ss | met3_l1600_w0p5 | dlygate4sd3_1 → a21oi_2 A2 | fall | 0.004 | 0.013 | 0.126 | 0.126 | 57.9 |
| ss | met3_l1600_w3 | dlygate4sd3_1 → a21oi_2 A2 | rise | 0.005 | 0.006 | 0.013 | 0.010 | 80.8 |
| ss | met3_l1600_w3 | dlygate4sd3_1 → a21oi_2 A2 | fall | 0.004 | 0.006 | 0.020 | 0.017 | 65.2 |
| ss | met3_l2400_w0p5 | dlygate4sd3_1 → a21oi_2 A2 | rise | 0.009 | 0.013 | 0.144 | 0.106 | 82.0 |
| ss | met3_l2400_w0p5 | dlygate4sd3_1 → a21oi_2 A2 | fall | 0.005 | 0.013 | 0.217 | 0.183 | 67.0 |
| ss | met3_l2400_w3 | dlygate4sd3_1 → a21oi_2 A2 | rise | 0.005 | 0.006 | 0.021 | 0.015 | 86.3 |
| ss | met3_l2400_w3 | dlygate4sd3_1 → a21oi_2 A2 | fall | 0.004 | 0.006 | 0.034 | 0.025 | 73.4 |
| ss | met3_l3200_w0p5 | dlygate4sd3_1 → a21oi_2 A2 | rise | 0.009 | 0.012 | 0.199 | 0.142 | 85.9 |
| ss | met3_l3200_w0p5 | dlygate4sd3_1 → a21oi_2 A2 | fall | 0.006 | 0.012 | 0.313 | 0.244 | 72.9 |
| ss | met3_l3200_w3 | dlygate4sd3_1 → a21oi_2 A2 | rise | 0.006 | 0.006 | 0.029 | 0.020 | 89.3 |
| ss | met3_l3200_w3 | dlygate4sd3_1 → a21oi_2 A2 | fall | 0.005 | 0.006 | 0.048 | 0.033 | 78.5 |
| ss | met3_l4000_w0p5 | dlygate4sd3_1 → a21oi_2 A2 | rise | 0.009 | 0.012 | 0.254 | 0.177 | 88.4 |
| ss | met3_l4000_w0p5 | dlygate4sd3_1 → a21oi_2 A2 | fall | 0.006 | 0.012 | 0.411 | 0.308 | 77.1 |
| ss | met3_l4000_w3 | dlygate4sd3_1 → a21oi_2 A2 | rise | 0.006 | 0.006 | 0.037 | 0.025 | 91.3 |
| ss | met3_l4000_w3 | dlygate4sd3_1 → a21oi_2 A2 | fall | 0.005 | 0.006 | 0.063 | 0.042 | 82.0 |
| ss | met3_l803_w0p5 | dlygate4sd3_1 → a21oi_2 B1 | rise | 0.005 | 0.010 | 0.039 | 0.035 | 60.9 |
| ss | met3_l803_w0p5 | dlygate4sd3_1 → a21oi_2 B1 | fall | 0.003 | 0.010 | 0.046 | 0.063 | 42.4 |
| ss | met3_l803_w3 | dlygate4sd3_1 → a21oi_2 B1 | rise | 0.003 | 0.005 | 0.006 | 0.005 | 68.3 |
| ss | met3_l803_w3 | dlygate4sd3_1 → a21oi_2 B1 | fall | 0.002 | 0.005 | 0.008 | 0.008 | 49.8 |
| ss | met3_l1000_w0p5 | dlygate4sd3_1 → a21oi_2 B1 | rise | 0.006 | 0.011 | 0.051 | 0.044 | 65.9 |
| ss | met3_l1000_w0p5 | dlygate4sd3_1 → a21oi_2 B1 | fall | 0.003 | 0.011 | 0.064 | 0.076 | 47.3 |
| ss | met3_l1000_w3 | dlygate4sd3_1 → a21oi_2 B1 | rise | 0.004 | 0.005 | 0.008 | 0.006 | 72.8 |
| ss | met3_l1000_w3 | dlygate4sd3_1 → a21oi_2 B1 | fall | 0.003 | 0.005 | 0.011 | 0.010 | 54.8 |
| ss | met3_l1600_w0p5 | dlygate4sd3_1 → a21oi_2 B1 | rise | 0.008 | 0.013 | 0.092 | 0.070 | 75.4 |
| ss | met3_l1600_w0p5 | dlygate4sd3_1 → a21oi_2 B1 | fall | 0.004 | 0.013 | 0.125 | 0.120 | 58.1 |
| ss | met3_l1600_w3 | dlygate4sd3_1 → a21oi_2 B1 | rise | 0.005 | 0.006 | 0.014 | 0.010 | 81.0 |
| ss | met3_l1600_w3 | dlygate4sd3_1 → a21oi_2 B1 | fall | 0.004 | 0.006 | 0.020 | 0.017 | 65.3 |
| ss | met3_l2400_w0p5 | dlygate4sd3_1 → a21oi_2 B1 | rise | 0.009 | 0.013 | 0.148 | 0.106 | 82.1 |
| ss | met3_l2400_w0p5 | dlygate4sd3_1 → a21oi_2 B1 | fall | 0.005 | 0.013 | 0.216 | 0.181 | 67.1 |
| ss | met3_l2400_w3 | dlygate4sd3_1 → a21oi_2 B1 | rise | 0.005 | 0.006 | 0.022 | 0.015 | 86.4 |
| ss | met3_l2400_w3 | dlygate4sd3_1 → a21oi_2 B1 | fall | 0.004 | 0.006 | 0.034 | 0.025 | 73.5 |
| ss | met3_l3200_w0p5 | dlygate4sd3_1 → a21oi_2 B1 | rise | 0.009 | 0.012 | 0.203 | 0.141 | 86.0 |
| ss | met3_l3200_w0p5 | dlygate4sd3_1 → a21oi_2 B1 | fall | 0.006 | 0.012 | 0.312 | 0.243 | 73.0 |
| ss | met3_l3200_w3 | dlygate4sd3_1 → a21oi_2 B1 | rise | 0.006 | 0.006 | 0.030 | 0.020 | 89.4 |
| ss | met3_l3200_w3 | dlygate4sd3_1 → a21oi_2 B1 | fall | 0.005 | 0.006 | 0.048 | 0.033 | 78.6 |
| ss | met3_l4000_w0p5 | dlygate4sd3_1 → a21oi_2 B1 | rise | 0.009 | 0.012 | 0.259 | 0.177 | 88.5 |
| ss | met3_l4000_w0p5 | dlygate4sd3_1 → a21oi_2 B1 | fall | 0.006 | 0.012 | 0.410 | 0.307 | 77.2 |
| ss | met3_l4000_w3 | dlygate4sd3_1 → a21oi_2 B1 | rise | 0.006 | 0.006 | 0.038 | 0.025 | 91.4 |
| ss | met3_l4000_w3 | dlygate4sd3_1 → a21oi_2 B1 | fall | 0.005 | 0.006 | 0.063 | 0.042 | 82.0 |
| ss | met3_l803_w0p5 | dlygate4sd3_1 → mux2_1 A0 | rise | 0.006 | 0.010 | 0.036 | 0.035 | 62.6 |
| ss | met3_l803_w0p5 | dlygate4sd3_1 → mux2_1 A0 | fall | 0.003 | 0.010 | 0.044 | 0.055 | 44.0 |
| ss | met3_l803_w3 | dlygate4sd3_1 → mux2_1 A0 | rise | 0.003 | 0.005 | 0.006 | 0.005 | 69.8 |
| ss | met3_l803_w3 | dlygate4sd3_1 → mux2_1 A0 | fall | 0.002 | 0.005 | 0.007 | 0.008 | 51.3 |
| ss | met3_l1000_w0p5 | dlygate4sd3_1 → mux2_1 A0 | rise | 0.006 | 0.011 | 0.048 | 0.043 | 67.4 |
| ss | met3_l1000_w0p5 | dlygate4sd3_1 → mux2_1 A0 | fall | 0.003 | 0.011 | 0.062 | 0.069 | 48.8 |
| ss | met3_l1000_w3 | dlygate4sd3_1 → mux2_1 A0 | rise | 0.004 | 0.006 | 0.007 | 0.006 | 74.1 |
| ss | met3_l1000_w3 | dlygate4sd3_1 → mux2_1 A0 | fall | 0.003 | 0.005 | 0.010 | 0.010 | 56.2 |
| ss | met3_l1600_w0p5 | dlygate4sd3_1 → mux2_1 A0 | rise | 0.008 | 0.013 | 0.087 | 0.070 | 76.7 |
| ss | met3_l1600_w0p5 | dlygate4sd3_1 → mux2_1 A0 | fall | 0.004 | 0.013 | 0.123 | 0.115 | 59.4 |
| ss | met3_l1600_w3 | dlygate4sd3_1 → mux2_1 A0 | rise | 0.005 | 0.006 | 0.013 | 0.010 | 82.0 |
| ss | met3_l1600_w3 | dlygate4sd3_1 → mux2_1 A0 | fall | 0.004 | 0.006 | 0.020 | 0.016 | 66.4 |
| ss | met3_l2400_w0p5 | dlygate4sd3_1 → mux2_1 A0 | rise | 0.009 | 0.013 | 0.141 | 0.105 | 83.1 |
| ss | met3_l2400_w0p5 | dlygate4sd3_1 → mux2_1 A0 | fall | 0.005 | 0.013 | 0.213 | 0.178 | 68.2 |
| ss | met3_l2400_w3 | dlygate4sd3_1 → mux2_1 A0 | rise | 0.005 | 0.006 | 0.021 | 0.015 | 87.2 |
| ss | met3_l2400_w3 | dlygate4sd3_1 → mux2_1 A0 | fall | 0.004 | 0.006 | 0.033 | 0.025 | 74.4 |
| ss | met3_l3200_w0p5 | dlygate4sd3_1 → mux2_1 A0 | rise | 0.009 | 0.013 | 0.195 | 0.141 | 86.7 |
| ss | met3_l3200_w0p5 | dlygate4sd3_1 → mux2_1 A0 | fall | 0.006 | 0.012 | 0.309 | 0.240 | 73.9 |
| ss | met3_l3200_w3 | dlygate4sd3_1 → mux2_1 A0 | rise | 0.006 | 0.006 | 0.029 | 0.020 | 90.0 |
| ss | met3_l3200_w3 | dlygate4sd3_1 → mux2_1 A0 | fall | 0.005 | 0.006 | 0.048 | 0.033 | 79.3 |
| ss | met3_l4000_w0p5 | dlygate4sd3_1 → mux2_1 A0 | rise | 0.009 | 0.012 | 0.251 | 0.176 | 89.1 |
| ss | met3_l4000_w0p5 | dlygate4sd3_1 → mux2_1 A0 | fall | 0.006 | 0.012 | 0.407 | 0.304 | 77.9 |
| ss | met3_l4000_w3 | dlygate4sd3_1 → mux2_1 A0 | rise | 0.006 | 0.006 | 0.037 | 0.025 | 91.9 |
| ss | met3_l4000_w3 | dlygate4sd3_1 → mux2_1 A0 | fall | 0.005 | 0.006 | 0.062 | 0.042 | 82.7 |
| ss | met3_l803_w0p5 | dlygate4sd3_1 → mux2_1 A1 | rise | 0.006 | 0.010 | 0.036 | 0.035 | 62.4 |
| ss | met3_l803_w0p5 | dlygate4sd3_1 → mux2_1 A1 | fall | 0.003 | 0.010 | 0.045 | 0.055 | 43.8 |
| ss | met3_l803_w3 | dlygate4sd3_1 → mux2_1 A1 | rise | 0.003 | 0.005 | 0.006 | 0.005 | 69.6 |
| ss | met3_l803_w3 | dlygate4sd3_1 → mux2_1 A1 | fall | 0.002 | 0.005 | 0.007 | 0.008 | 51.1 |
| ss | met3_l1000_w0p5 | dlygate4sd3_1 → mux2_1 A1 | rise | 0.006 | 0.011 | 0.048 | 0.044 | 67.3 |
| ss | met3_l1000_w0p5 | dlygate4sd3_1 → mux2_1 A1 | fall | 0.003 | 0.011 | 0.062 | 0.070 | 48.6 |
| ss | met3_l1000_w3 | dlygate4sd3_1 → mux2_1 A1 | rise | 0.004 | 0.006 | 0.007 | 0.006 | 74.0 |
| ss | met3_l1000_w3 | dlygate4sd3_1 → mux2_1 A1 | fall | 0.003 | 0.005 | 0.010 | 0.010 | 56.0 |
| ss | met3_l1600_w0p5 | dlygate4sd3_1 → mux2_1 A1 | rise | 0.008 | 0.013 | 0.087 | 0.070 | 76.5 |
| ss | met3_l1600_w0p5 | dlygate4sd3_1 → mux2_1 A1 | fall | 0.004 | 0.013 | 0.123 | 0.116 | 59.2 |
| ss | met3_l1600_w3 | dlygate4sd3_1 → mux2_1 A1 | rise | 0.005 | 0.006 | 0.013 | 0.010 | 81.9 |
| ss | met3_l1600_w3 | dlygate4sd3_1 → mux2_1 A1 | fall | 0.004 | 0.006 | 0.020 | 0.016 | 66.3 |
| ss | met3_l2400_w0p5 | dlygate4sd3_1 → mux2_1 A1 | rise | 0.009 | 0.013 | 0.141 | 0.105 | 83.0 |
| ss | met3_l2400_w0p5 | dlygate4sd3_1 → mux2_1 A1 | fall | 0.005 | 0.013 | 0.213 | 0.179 | 68.1 |
| ss | met3_l2400_w3 | dlygate4sd3_1 → mux2_1 A1 | rise | 0.005 | 0.006 | 0.021 | 0.015 | 87.1 |
| ss | met3_l2400_w3 | dlygate4sd3_1 → mux2_1 A1 | fall | 0.004 | 0.006 | 0.033 | 0.025 | 74.3 |
| ss | met3_l3200_w0p5 | dlygate4sd3_1 → mux2_1 A1 | rise | 0.009 | 0.012 | 0.196 | 0.141 | 86.7 |
| ss | met3_l3200_w0p5 | dlygate4sd3_1 → mux2_1 A1 | fall | 0.006 | 0.012 | 0.309 | 0.242 | 73.8 |
| ss | met3_l3200_w3 | dlygate4sd3_1 → mux2_1 A1 | rise | 0.006 | 0.006 | 0.029 | 0.020 | 90.0 |
| ss | met3_l3200_w3 | dlygate4sd3_1 → mux2_1 A1 | fall | 0.005 | 0.006 | 0.048 | 0.033 | 79.2 |
| ss | met3_l4000_w0p5 | dlygate4sd3_1 → mux2_1 A1 | rise | 0.009 | 0.012 | 0.251 | 0.176 | 89.1 |
| ss | met3_l4000_w0p5 | dlygate4sd3_1 → mux2_1 A1 | fall | 0.006 | 0.012 | 0.407 | 0.305 | 77.8 |
| ss | met3_l4000_w3 | dlygate4sd3_1 → mux2_1 A1 | rise | 0.006 | 0.006 | 0.037 | 0.025 | 91.8 |
| ss | met3_l4000_w3 | dlygate4sd3_1 → mux2_1 A1 | fall | 0.005 | 0.006 | 0.062 | 0.042 | 82.6 |
| ss | met3_l803_w0p5 | dlygate4sd3_1 → mux2_1 S | rise | 0.006 | 0.010 | 0.037 | 0.036 | 61.4 |
| ss | met3_l803_w0p5 | dlygate4sd3_1 → mux2_1 S | fall | 0.003 | 0.010 | 0.046 | 0.059 | 42.8 |
| ss | met3_l803_w3 | dlygate4sd3_1 → mux2_1 S | rise | 0.003 | 0.005 | 0.006 | 0.005 | 68.8 |
| ss | met3_l803_w3 | dlygate4sd3_1 → mux2_1 S | fall | 0.002 | 0.005 | 0.008 | 0.009 | 50.1 |
| ss | met3_l1000_w0p5 | dlygate4sd3_1 → mux2_1 S | rise | 0.006 | 0.011 | 0.049 | 0.045 | 66.4 |
| ss | met3_l1000_w0p5 | dlygate4sd3_1 → mux2_1 S | fall | 0.003 | 0.011 | 0.063 | 0.075 | 47.7 |
| ss | met3_l1000_w3 | dlygate4sd3_1 → mux2_1 S | rise | 0.004 | 0.005 | 0.008 | 0.006 | 73.2 |
| ss | met3_l1000_w3 | dlygate4sd3_1 → mux2_1 S | fall | 0.003 | 0.005 | 0.010 | 0.011 | 55.1 |
| ss | met3_l1600_w0p5 | dlygate4sd3_1 → mux2_1 S | rise | 0.008 | 0.013 | 0.089 | 0.071 | 75.8 |
| ss | met3_l1600_w0p5 | dlygate4sd3_1 → mux2_1 S | fall | 0.004 | 0.013 | 0.124 | 0.123 | 58.4 |
| ss | met3_l1600_w3 | dlygate4sd3_1 → mux2_1 S | rise | 0.005 | 0.006 | 0.013 | 0.010 | 81.3 |
| ss | met3_l1600_w3 | dlygate4sd3_1 → mux2_1 S | fall | 0.004 | 0.006 | 0.020 | 0.017 | 65.6 |
| ss | met3_l2400_w0p5 | dlygate4sd3_1 → mux2_1 S | rise | 0.009 | 0.013 | 0.143 | 0.106 | 82.4 |
| ss | met3_l2400_w0p5 | dlygate4sd3_1 → mux2_1 S | fall | 0.005 | 0.013 | 0.215 | 0.186 | 67.4 |
| ss | met3_l2400_w3 | dlygate4sd3_1 → mux2_1 S | rise | 0.005 | 0.006 | 0.021 | 0.015 | 86.7 |
| ss | met3_l2400_w3 | dlygate4sd3_1 → mux2_1 S | fall | 0.004 | 0.006 | 0.034 | 0.025 | 73.7 |
| ss | met3_l3200_w0p5 | dlygate4sd3_1 → mux2_1 S | rise | 0.009 | 0.012 | 0.199 | 0.142 | 86.2 |
| ss | met3_l3200_w0p5 | dlygate4sd3_1 → mux2_1 S | fall | 0.006 | 0.012 | 0.311 | 0.247 | 73.2 |
| ss | met3_l3200_w3 | dlygate4sd3_1 → mux2_1 S | rise | 0.006 | 0.006 | 0.029 | 0.020 | 89.6 |
| ss | met3_l3200_w3 | dlygate4sd3_1 → mux2_1 S | fall | 0.005 | 0.006 | 0.048 | 0.034 | 78.8 |
| ss | met3_l4000_w0p5 | dlygate4sd3_1 → mux2_1 S | rise | 0.009 | 0.012 | 0.254 | 0.177 | 88.7 |
| ss | met3_l4000_w0p5 | dlygate4sd3_1 → mux2_1 S | fall | 0.006 | 0.012 | 0.409 | 0.309 | 77.3 |
| ss | met3_l4000_w3 | dlygate4sd3_1 → mux2_1 S | rise | 0.006 | 0.006 | 0.037 | 0.025 | 91.5 |
| ss | met3_l4000_w3 | dlygate4sd3_1 → mux2_1 S | fall | 0.005 | 0.006 | 0.063 | 0.042 | 82.2 |
| ss | met3_l803_w0p5 | dlygate4sd3_1 → gpiov2 OUT | rise | 0.005 | 0.009 | 0.041 | 0.038 | 57.8 |
| ss | met3_l803_w0p5 | dlygate4sd3_1 → gpiov2 OUT | fall | 0.003 | 0.009 | 0.050 | 0.069 | 40.0 |
| ss | met3_l803_w3 | dlygate4sd3_1 → gpiov2 OUT | rise | 0.003 | 0.005 | 0.006 | 0.005 | 65.5 |
| ss | met3_l803_w3 | dlygate4sd3_1 → gpiov2 OUT | fall | 0.002 | 0.005 | 0.008 | 0.009 | 47.5 |
| ss | met3_l1000_w0p5 | dlygate4sd3_1 → gpiov2 OUT | rise | 0.006 | 0.010 | 0.053 | 0.046 | 62.9 |
| ss | met3_l1000_w0p5 | dlygate4sd3_1 → gpiov2 OUT | fall | 0.003 | 0.010 | 0.069 | 0.085 | 44.9 |
| ss | met3_l1000_w3 | dlygate4sd3_1 → gpiov2 OUT | rise | 0.004 | 0.005 | 0.008 | 0.006 | 70.2 |
| ss | met3_l1000_w3 | dlygate4sd3_1 → gpiov2 OUT | fall | 0.003 | 0.005 | 0.011 | 0.011 | 52.6 |
| ss | met3_l1600_w0p5 | dlygate4sd3_1 → gpiov2 OUT | rise | 0.007 | 0.012 | 0.093 | 0.072 | 73.0 |
| ss | met3_l1600_w0p5 | dlygate4sd3_1 → gpiov2 OUT | fall | 0.004 | 0.013 | 0.131 | 0.130 | 56.0 |
| ss | met3_l1600_w3 | dlygate4sd3_1 → gpiov2 OUT | rise | 0.005 | 0.006 | 0.014 | 0.010 | 79.0 |
| ss | met3_l1600_w3 | dlygate4sd3_1 → gpiov2 OUT | fall | 0.003 | 0.006 | 0.021 | 0.018 | 63.5 |
| ss | met3_l2400_w0p5 | dlygate4sd3_1 → gpiov2 OUT | rise | 0.008 | 0.012 | 0.148 | 0.108 | 80.2 |
| ss | met3_l2400_w0p5 | dlygate4sd3_1 → gpiov2 OUT | fall | 0.005 | 0.012 | 0.223 | 0.195 | 65.4 |
| ss | met3_l2400_w3 | dlygate4sd3_1 → gpiov2 OUT | rise | 0.005 | 0.006 | 0.022 | 0.015 | 84.9 |
| ss | met3_l2400_w3 | dlygate4sd3_1 → gpiov2 OUT | fall | 0.004 | 0.006 | 0.035 | 0.028 | 72.0 |
| ss | met3_l3200_w0p5 | dlygate4sd3_1 → gpiov2 OUT | rise | 0.009 | 0.012 | 0.203 | 0.143 | 84.4 |
| ss | met3_l3200_w0p5 | dlygate4sd3_1 → gpiov2 OUT | fall | 0.006 | 0.012 | 0.319 | 0.274 | 71.5 |
| ss | met3_l3200_w3 | dlygate4sd3_1 → gpiov2 OUT | rise | 0.005 | 0.006 | 0.030 | 0.020 | 88.2 |
| ss | met3_l3200_w3 | dlygate4sd3_1 → gpiov2 OUT | fall | 0.005 | 0.006 | 0.049 | 0.035 | 77.4 |
| ss | met3_l4000_w0p5 | dlygate4sd3_1 → gpiov2 OUT | rise | 0.009 | 0.012 | 0.258 | 0.179 | 87.2 |
| ss | met3_l4000_w0p5 | dlygate4sd3_1 → gpiov2 OUT | fall | 0.006 | 0.011 | 0.417 | 0.332 | 75.8 |
| ss | met3_l4000_w3 | dlygate4sd3_1 → gpiov2 OUT | rise | 0.006 | 0.006 | 0.038 | 0.025 | 90.3 |
| ss | met3_l4000_w3 | dlygate4sd3_1 → gpiov2 OUT | fall | 0.005 | 0.006 | 0.064 | 0.043 | 81.0 |
| ss | met3_l803_w0p5 | gpiov2 → a21oi_2 A1 | rise | 0.000 | 0.011 | 0.043 | 0.434 | 8.1 |
| ss | met3_l803_w0p5 | gpiov2 → a21oi_2 A1 | fall | 0.000 | 0.007 | 0.037 | 0.213 | 10.0 |
| ss | met3_l803_w3 | gpiov2 → a21oi_2 A1 | rise | 0.000 | 0.005 | 0.008 | 0.065 | 10.2 |
| ss | met3_l803_w3 | gpiov2 → a21oi_2 A1 | fall | 0.000 | 0.004 | 0.007 | 0.034 | 12.1 |
| ss | met3_l1000_w0p5 | gpiov2 → a21oi_2 A1 | rise | 0.001 | 0.013 | 0.064 | 0.562 | 9.6 |
| ss | met3_l1000_w0p5 | gpiov2 → a21oi_2 A1 | fall | 0.000 | 0.009 | 0.054 | 0.305 | 11.5 |
| ss | met3_l1000_w3 | gpiov2 → a21oi_2 A1 | rise | 0.000 | 0.006 | 0.012 | 0.081 | 12.1 |
| ss | met3_l1000_w3 | gpiov2 → a21oi_2 A1 | fall | 0.000 | 0.004 | 0.010 | 0.047 | 13.8 |
| ss | met3_l1600_w0p5 | gpiov2 → a21oi_2 A1 | rise | 0.002 | 0.018 | 0.150 | 0.967 | 13.9 |
| ss | met3_l1600_w0p5 | gpiov2 → a21oi_2 A1 | fall | 0.002 | 0.012 | 0.122 | 0.642 | 15.4 |
| ss | met3_l1600_w3 | gpiov2 → a21oi_2 A1 | rise | 0.000 | 0.008 | 0.027 | 0.133 | 17.1 |
| ss | met3_l1600_w3 | gpiov2 → a21oi_2 A1 | fall | 0.000 | 0.006 | 0.023 | 0.093 | 18.1 |
| ss | met3_l2400_w0p5 | gpiov2 → a21oi_2 A1 | rise | 0.002 | 0.010 | 0.316 | 1.467 | 19.2 |
| ss | met3_l2400_w0p5 | gpiov2 → a21oi_2 A1 | fall | 0.002 | 0.007 | 0.253 | 1.194 | 19.7 |
| ss | met3_l2400_w3 | gpiov2 → a21oi_2 A1 | rise | 0.001 | 0.007 | 0.057 | 0.195 | 23.0 |
| ss | met3_l2400_w3 | gpiov2 → a21oi_2 A1 | fall | 0.001 | 0.006 | 0.047 | 0.159 | 22.7 |
| ss | met3_l3200_w0p5 | gpiov2 → a21oi_2 A1 | rise | 0.003 | 0.005 | 0.531 | 1.965 | 24.1 |
| ss | met3_l3200_w0p5 | gpiov2 → a21oi_2 A1 | fall | 0.002 | 0.002 | 0.426 | 1.814 | 23.6 |
| ss | met3_l3200_w3 | gpiov2 → a21oi_2 A1 | rise | 0.001 | 0.007 | 0.094 | 0.261 | 28.2 |
| ss | met3_l3200_w3 | gpiov2 → a21oi_2 A1 | fall | 0.001 | 0.006 | 0.078 | 0.228 | 26.7 |
| ss | met3_l4000_w0p5 | gpiov2 → a21oi_2 A1 | rise | 0.003 | 0.001 | 0.789 | 2.485 | 28.7 |
| ss | met3_l4000_w0p5 | gpiov2 → a21oi_2 A1 | fall | 0.003 | 0.003 | 0.636 | 2.476 | 27.2 |
| ss | met3_l4000_w3 | gpiov2 → a21oi_2 A1 | rise | 0.001 | 0.007 | 0.137 | 0.328 | 32.7 |
| ss | met3_l4000_w3 | gpiov2 → a21oi_2 A1 | fall | 0.001 | 0.006 | 0.116 | 0.297 | 30.2 |
| ss | met3_l803_w0p5 | gpiov2 → a21oi_2 A2 | rise | 0.000 | 0.011 | 0.044 | 0.440 | 8.1 |
| ss | met3_l803_w0p5 | gpiov2 → a21oi_2 A2 | fall | 0.000 | 0.007 | 0.037 | 0.220 | 10.0 |
| ss | met3_l803_w3 | gpiov2 → a21oi_2 A2 | rise | 0.000 | 0.005 | 0.008 | 0.064 | 10.2 |
| ss | met3_l803_w3 | gpiov2 → a21oi_2 A2 | fall | 0.000 | 0.004 | 0.007 | 0.034 | 12.0 |
| ss | met3_l1000_w0p5 | gpiov2 → a21oi_2 A2 | rise | 0.001 | 0.013 | 0.065 | 0.562 | 9.6 |
| ss | met3_l1000_w0p5 | gpiov2 → a21oi_2 A2 | fall | 0.000 | 0.009 | 0.054 | 0.317 | 11.4 |
| ss | met3_l1000_w3 | gpiov2 → a21oi_2 A2 | rise | 0.000 | 0.006 | 0.012 | 0.082 | 12.0 |
| ss | met3_l1000_w3 | gpiov2 → a21oi_2 A2 | fall | 0.000 | 0.004 | 0.010 | 0.047 | 13.7 |
| ss | met3_l1600_w0p5 | gpiov2 → a21oi_2 A2 | rise | 0.002 | 0.017 | 0.152 | 0.957 | 13.9 |
| ss | met3_l1600_w0p5 | gpiov2 → a21oi_2 A2 | fall | 0.002 | 0.011 | 0.123 | 0.651 | 15.3 |
| ss | met3_l1600_w3 | gpiov2 → a21oi_2 A2 | rise | 0.000 | 0.008 | 0.028 | 0.131 | 17.1 |
| ss | met3_l1600_w3 | gpiov2 → a21oi_2 A2 | fall | 0.000 | 0.006 | 0.023 | 0.094 | 18.0 |
| ss | met3_l2400_w0p5 | gpiov2 → a21oi_2 A2 | rise | 0.002 | 0.010 | 0.318 | 1.464 | 19.2 |
| ss | met3_l2400_w0p5 | gpiov2 → a21oi_2 A2 | fall | 0.002 | 0.007 | 0.254 | 1.195 | 19.7 |
| ss | met3_l2400_w3 | gpiov2 → a21oi_2 A2 | rise | 0.001 | 0.007 | 0.057 | 0.196 | 23.0 |
| ss | met3_l2400_w3 | gpiov2 → a21oi_2 A2 | fall | 0.001 | 0.006 | 0.047 | 0.158 | 22.7 |
| ss | met3_l3200_w0p5 | gpiov2 → a21oi_2 A2 | rise | 0.003 | 0.005 | 0.534 | 1.968 | 24.1 |
| ss | met3_l3200_w0p5 | gpiov2 → a21oi_2 A2 | fall | 0.002 | 0.002 | 0.426 | 1.807 | 23.6 |
| ss | met3_l3200_w3 | gpiov2 → a21oi_2 A2 | rise | 0.001 | 0.007 | 0.094 | 0.261 | 28.2 |
| ss | met3_l3200_w3 | gpiov2 → a21oi_2 A2 | fall | 0.001 | 0.006 | 0.078 | 0.226 | 26.6 |
| ss | met3_l4000_w0p5 | gpiov2 → a21oi_2 A2 | rise | 0.003 | 0.001 | 0.793 | 2.488 | 28.7 |
| ss | met3_l4000_w0p5 | gpiov2 → a21oi_2 A2 | fall | 0.003 | 0.003 | 0.637 | 2.460 | 27.2 |
| ss | met3_l4000_w3 | gpiov2 → a21oi_2 A2 | rise | 0.001 | 0.007 | 0.138 | 0.328 | 32.7 |
| ss | met3_l4000_w3 | gpiov2 → a21oi_2 A2 | fall | 0.001 | 0.006 | 0.116 | 0.295 | 30.2 |
| ss | met3_l803_w0p5 | gpiov2 → a21oi_2 B1 | rise | 0.000 | 0.010 | 0.044 | 0.462 | 8.2 |
| ss | met3_l803_w0p5 | gpiov2 → a21oi_2 B1 | fall | 0.000 | 0.007 | 0.037 | 0.220 | 10.0 |
| ss | met3_l803_w3 | gpiov2 → a21oi_2 B1 | rise | 0.000 | 0.005 | 0.008 | 0.063 | 10.3 |
| ss | met3_l803_w3 | gpiov2 → a21oi_2 B1 | fall | 0.000 | 0.003 | 0.007 | 0.034 | 12.1 |
| ss | met3_l1000_w0p5 | gpiov2 → a21oi_2 B1 | rise | 0.001 | 0.012 | 0.065 | 0.565 | 9.7 |
| ss | met3_l1000_w0p5 | gpiov2 → a21oi_2 B1 | fall | 0.000 | 0.009 | 0.054 | 0.316 | 11.5 |
| ss | met3_l1000_w3 | gpiov2 → a21oi_2 B1 | rise | 0.000 | 0.006 | 0.012 | 0.081 | 12.1 |
| ss | met3_l1000_w3 | gpiov2 → a21oi_2 B1 | fall | 0.000 | 0.004 | 0.010 | 0.048 | 13.8 |
| ss | met3_l1600_w0p5 | gpiov2 → a21oi_2 B1 | rise | 0.002 | 0.016 | 0.152 | 0.933 | 14.0 |
| ss | met3_l1600_w0p5 | gpiov2 → a21oi_2 B1 | fall | 0.002 | 0.011 | 0.122 | 0.661 | 15.4 |
| ss | met3_l1600_w3 | gpiov2 → a21oi_2 B1 | rise | 0.000 | 0.008 | 0.028 | 0.128 | 17.2 |
| ss | met3_l1600_w3 | gpiov2 → a21oi_2 B1 | fall | 0.000 | 0.006 | 0.023 | 0.095 | 18.1 |
| ss | met3_l2400_w0p5 | gpiov2 → a21oi_2 B1 | rise | 0.002 | 0.010 | 0.318 | 1.441 | 19.3 |
| ss | met3_l2400_w0p5 | gpiov2 → a21oi_2 B1 | fall | 0.002 | 0.007 | 0.253 | 1.216 | 19.7 |
| ss | met3_l2400_w3 | gpiov2 → a21oi_2 B1 | rise | 0.001 | 0.007 | 0.057 | 0.194 | 23.1 |
| ss | met3_l2400_w3 | gpiov2 → a21oi_2 B1 | fall | 0.001 | 0.006 | 0.047 | 0.161 | 22.7 |
| ss | met3_l3200_w0p5 | gpiov2 → a21oi_2 B1 | rise | 0.003 | 0.005 | 0.534 | 1.958 | 24.2 |
| ss | met3_l3200_w0p5 | gpiov2 → a21oi_2 B1 | fall | 0.002 | 0.002 | 0.426 | 1.842 | 23.6 |
| ss | met3_l3200_w3 | gpiov2 → a21oi_2 B1 | rise | 0.001 | 0.007 | 0.094 | 0.260 | 28.2 |
| ss | met3_l3200_w3 | gpiov2 → a21oi_2 B1 | fall | 0.001 | 0.006 | 0.078 | 0.232 | 26.7 |
| ss | met3_l4000_w0p5 | gpiov2 → a21oi_2 B1 | rise | 0.003 | 0.001 | 0.793 | 2.481 | 28.8 |
| ss | met3_l4000_w0p5 | gpiov2 → a21oi_2 B1 | fall | 0.003 | 0.003 | 0.636 | 2.500 | 27.2 |
| ss | met3_l4000_w3 | gpiov2 → a21oi_2 B1 | rise | 0.001 | 0.007 | 0.138 | 0.327 | 32.8 |
| ss | met3_l4000_w3 | gpiov2 → a21oi_2 B1 | fall | 0.001 | 0.006 | 0.116 | 0.298 | 30.2 |
| ss | met3_l803_w0p5 | gpiov2 → mux2_1 A0 | rise | 0.000 | 0.012 | 0.041 | 0.408 | 8.4 |
| ss | met3_l803_w0p5 | gpiov2 → mux2_1 A0 | fall | 0.000 | 0.007 | 0.035 | 0.203 | 10.3 |
| ss | met3_l803_w3 | gpiov2 → mux2_1 A0 | rise | 0.000 | 0.005 | 0.008 | 0.061 | 10.5 |
| ss | met3_l803_w3 | gpiov2 → mux2_1 A0 | fall | 0.000 | 0.004 | 0.006 | 0.031 | 12.5 |
| ss | met3_l1000_w0p5 | gpiov2 → mux2_1 A0 | rise | 0.001 | 0.014 | 0.061 | 0.534 | 9.9 |
| ss | met3_l1000_w0p5 | gpiov2 → mux2_1 A0 | fall | 0.000 | 0.009 | 0.052 | 0.288 | 11.8 |
| ss | met3_l1000_w3 | gpiov2 → mux2_1 A0 | rise | 0.000 | 0.006 | 0.011 | 0.079 | 12.3 |
| ss | met3_l1000_w3 | gpiov2 → mux2_1 A0 | fall | 0.000 | 0.004 | 0.010 | 0.044 | 14.1 |
| ss | met3_l1600_w0p5 | gpiov2 → mux2_1 A0 | rise | 0.002 | 0.018 | 0.146 | 0.914 | 14.2 |
| ss | met3_l1600_w0p5 | gpiov2 → mux2_1 A0 | fall | 0.002 | 0.012 | 0.119 | 0.616 | 15.7 |
| ss | met3_l1600_w3 | gpiov2 → mux2_1 A0 | rise | 0.000 | 0.008 | 0.027 | 0.127 | 17.4 |
| ss | met3_l1600_w3 | gpiov2 → mux2_1 A0 | fall | 0.000 | 0.006 | 0.022 | 0.090 | 18.4 |
| ss | met3_l2400_w0p5 | gpiov2 → mux2_1 A0 | rise | 0.002 | 0.011 | 0.310 | 1.427 | 19.5 |
| ss | met3_l2400_w0p5 | gpiov2 → mux2_1 A0 | fall | 0.002 | 0.007 | 0.249 | 1.151 | 20.1 |
| ss | met3_l2400_w3 | gpiov2 → mux2_1 A0 | rise | 0.001 | 0.008 | 0.056 | 0.194 | 23.3 |
| ss | met3_l2400_w3 | gpiov2 → mux2_1 A0 | fall | 0.001 | 0.006 | 0.046 | 0.154 | 23.1 |
| ss | met3_l3200_w0p5 | gpiov2 → mux2_1 A0 | rise | 0.003 | 0.006 | 0.523 | 1.947 | 24.4 |
| ss | met3_l3200_w0p5 | gpiov2 → mux2_1 A0 | fall | 0.002 | 0.002 | 0.420 | 1.757 | 24.0 |
| ss | met3_l3200_w3 | gpiov2 → mux2_1 A0 | rise | 0.001 | 0.007 | 0.093 | 0.260 | 28.4 |
| ss | met3_l3200_w3 | gpiov2 → mux2_1 A0 | fall | 0.001 | 0.006 | 0.078 | 0.221 | 27.0 |
| ss | met3_l4000_w0p5 | gpiov2 → mux2_1 A0 | rise | 0.003 | 0.001 | 0.780 | 2.473 | 28.9 |
| ss | met3_l4000_w0p5 | gpiov2 → mux2_1 A0 | fall | 0.003 | 0.003 | 0.629 | 2.406 | 27.6 |
| ss | met3_l4000_w3 | gpiov2 → mux2_1 A0 | rise | 0.001 | 0.007 | 0.136 | 0.328 | 32.9 |
| ss | met3_l4000_w3 | gpiov2 → mux2_1 A0 | fall | 0.001 | 0.006 | 0.115 | 0.289 | 30.5 |
| ss | met3_l803_w0p5 | gpiov2 → mux2_1 A1 | rise | 0.000 | 0.012 | 0.041 | 0.413 | 8.3 |
| ss | met3_l803_w0p5 | gpiov2 → mux2_1 A1 | fall | 0.000 | 0.007 | 0.035 | 0.204 | 10.3 |
| ss | met3_l803_w3 | gpiov2 → mux2_1 A1 | rise | 0.000 | 0.005 | 0.008 | 0.061 | 10.5 |
| ss | met3_l803_w3 | gpiov2 → mux2_1 A1 | fall | 0.000 | 0.004 | 0.006 | 0.033 | 12.4 |
| ss | met3_l1000_w0p5 | gpiov2 → mux2_1 A1 | rise | 0.001 | 0.014 | 0.062 | 0.536 | 9.9 |
| ss | met3_l1000_w0p5 | gpiov2 → mux2_1 A1 | fall | 0.000 | 0.009 | 0.052 | 0.289 | 11.8 |
| ss | met3_l1000_w3 | gpiov2 → mux2_1 A1 | rise | 0.000 | 0.006 | 0.011 | 0.079 | 12.3 |
| ss | met3_l1000_w3 | gpiov2 → mux2_1 A1 | fall | 0.000 | 0.004 | 0.010 | 0.045 | 14.1 |
| ss | met3_l1600_w0p5 | gpiov2 → mux2_1 A1 | rise | 0.002 | 0.018 | 0.147 | 0.919 | 14.2 |
| ss | met3_l1600_w0p5 | gpiov2 → mux2_1 A1 | fall | 0.002 | 0.012 | 0.120 | 0.618 | 15.7 |
| ss | met3_l1600_w3 | gpiov2 → mux2_1 A1 | rise | 0.000 | 0.008 | 0.027 | 0.127 | 17.4 |
| ss | met3_l1600_w3 | gpiov2 → mux2_1 A1 | fall | 0.000 | 0.006 | 0.022 | 0.090 | 18.4 |
| ss | met3_l2400_w0p5 | gpiov2 → mux2_1 A1 | rise | 0.002 | 0.011 | 0.310 | 1.435 | 19.4 |
| ss | met3_l2400_w0p5 | gpiov2 → mux2_1 A1 | fall | 0.002 | 0.007 | 0.249 | 1.154 | 20.0 |
| ss | met3_l2400_w3 | gpiov2 → mux2_1 A1 | rise | 0.001 | 0.007 | 0.056 | 0.195 | 23.3 |
| ss | met3_l2400_w3 | gpiov2 → mux2_1 A1 | fall | 0.001 | 0.006 | 0.046 | 0.154 | 23.0 |
| ss | met3_l3200_w0p5 | gpiov2 → mux2_1 A1 | rise | 0.003 | 0.006 | 0.524 | 1.957 | 24.3 |
| ss | met3_l3200_w0p5 | gpiov2 → mux2_1 A1 | fall | 0.002 | 0.002 | 0.421 | 1.760 | 23.9 |
| ss | met3_l3200_w3 | gpiov2 → mux2_1 A1 | rise | 0.001 | 0.007 | 0.093 | 0.262 | 28.4 |
| ss | met3_l3200_w3 | gpiov2 → mux2_1 A1 | fall | 0.001 | 0.006 | 0.078 | 0.221 | 27.0 |
| ss | met3_l4000_w0p5 | gpiov2 → mux2_1 A1 | rise | 0.003 | 0.001 | 0.781 | 2.484 | 28.9 |
| ss | met3_l4000_w0p5 | gpiov2 → mux2_1 A1 | fall | 0.003 | 0.003 | 0.630 | 2.410 | 27.5 |
| ss | met3_l4000_w3 | gpiov2 → mux2_1 A1 | rise | 0.001 | 0.007 | 0.136 | 0.329 | 32.9 |
| ss | met3_l4000_w3 | gpiov2 → mux2_1 A1 | fall | 0.001 | 0.006 | 0.115 | 0.289 | 30.5 |
| ss | met3_l803_w0p5 | gpiov2 → mux2_1 S | rise | 0.000 | 0.011 | 0.043 | 0.445 | 8.2 |
| ss | met3_l803_w0p5 | gpiov2 → mux2_1 S | fall | 0.000 | 0.007 | 0.036 | 0.206 | 10.1 |
| ss | met3_l803_w3 | gpiov2 → mux2_1 S | rise | 0.000 | 0.005 | 0.008 | 0.066 | 10.3 |
| ss | met3_l803_w3 | gpiov2 → mux2_1 S | fall | 0.000 | 0.004 | 0.007 | 0.034 | 12.2 |
| ss | met3_l1000_w0p5 | gpiov2 → mux2_1 S | rise | 0.001 | 0.013 | 0.063 | 0.576 | 9.7 |
| ss | met3_l1000_w0p5 | gpiov2 → mux2_1 S | fall | 0.000 | 0.008 | 0.053 | 0.299 | 11.6 |
| ss | met3_l1000_w3 | gpiov2 → mux2_1 S | rise | 0.000 | 0.006 | 0.012 | 0.080 | 12.1 |
| ss | met3_l1000_w3 | gpiov2 → mux2_1 S | fall | 0.000 | 0.004 | 0.010 | 0.047 | 13.9 |
| ss | met3_l1600_w0p5 | gpiov2 → mux2_1 S | rise | 0.002 | 0.017 | 0.149 | 0.964 | 14.0 |
| ss | met3_l1600_w0p5 | gpiov2 → mux2_1 S | fall | 0.002 | 0.012 | 0.121 | 0.634 | 15.5 |
| ss | met3_l1600_w3 | gpiov2 → mux2_1 S | rise | 0.000 | 0.008 | 0.027 | 0.133 | 17.2 |
| ss | met3_l1600_w3 | gpiov2 → mux2_1 S | fall | 0.000 | 0.006 | 0.022 | 0.091 | 18.2 |
| ss | met3_l2400_w0p5 | gpiov2 → mux2_1 S | rise | 0.002 | 0.010 | 0.314 | 1.472 | 19.3 |
| ss | met3_l2400_w0p5 | gpiov2 → mux2_1 S | fall | 0.002 | 0.007 | 0.252 | 1.176 | 19.8 |
| ss | met3_l2400_w3 | gpiov2 → mux2_1 S | rise | 0.001 | 0.007 | 0.056 | 0.197 | 23.1 |
| ss | met3_l2400_w3 | gpiov2 → mux2_1 S | fall | 0.001 | 0.006 | 0.047 | 0.156 | 22.8 |
| ss | met3_l3200_w0p5 | gpiov2 → mux2_1 S | rise | 0.003 | 0.006 | 0.529 | 1.985 | 24.2 |
| ss | met3_l3200_w0p5 | gpiov2 → mux2_1 S | fall | 0.002 | 0.002 | 0.424 | 1.786 | 23.7 |
| ss | met3_l3200_w3 | gpiov2 → mux2_1 S | rise | 0.001 | 0.007 | 0.093 | 0.264 | 28.3 |
| ss | met3_l3200_w3 | gpiov2 → mux2_1 S | fall | 0.001 | 0.006 | 0.078 | 0.224 | 26.8 |
| ss | met3_l4000_w0p5 | gpiov2 → mux2_1 S | rise | 0.003 | 0.001 | 0.786 | 2.507 | 28.8 |
| ss | met3_l4000_w0p5 | gpiov2 → mux2_1 S | fall | 0.003 | 0.003 | 0.634 | 2.438 | 27.3 |
| ss | met3_l4000_w3 | gpiov2 → mux2_1 S | rise | 0.001 | 0.007 | 0.137 | 0.330 | 32.8 |
| ss | met3_l4000_w3 | gpiov2 → mux2_1 S | fall | 0.001 | 0.007 | 0.116 | 0.292 | 30.3 |
| ss | met3_l803_w0p5 | gpiov2 → gpiov2 OUT | rise | 0.000 | 0.009 | 0.048 | 0.467 | 7.7 |
| ss | met3_l803_w0p5 | gpiov2 → gpiov2 OUT | fall | 0.000 | 0.006 | 0.040 | 0.244 | 9.4 |
| ss | met3_l803_w3 | gpiov2 → gpiov2 OUT | rise | 0.000 | 0.005 | 0.009 | 0.069 | 9.8 |
| ss | met3_l803_w3 | gpiov2 → gpiov2 OUT | fall | 0.000 | 0.004 | 0.007 | 0.040 | 11.4 |
| ss | met3_l1000_w0p5 | gpiov2 → gpiov2 OUT | rise | 0.001 | 0.012 | 0.070 | 0.600 | 9.2 |
| ss | met3_l1000_w0p5 | gpiov2 → gpiov2 OUT | fall | 0.000 | 0.008 | 0.058 | 0.339 | 10.9 |
| ss | met3_l1000_w3 | gpiov2 → gpiov2 OUT | rise | 0.000 | 0.006 | 0.013 | 0.082 | 11.6 |
| ss | met3_l1000_w3 | gpiov2 → gpiov2 OUT | fall | 0.000 | 0.004 | 0.010 | 0.053 | 13.1 |
| ss | met3_l1600_w0p5 | gpiov2 → gpiov2 OUT | rise | 0.002 | 0.016 | 0.160 | 0.992 | 13.5 |
| ss | met3_l1600_w0p5 | gpiov2 → gpiov2 OUT | fall | 0.002 | 0.011 | 0.129 | 0.689 | 14.7 |
| ss | met3_l1600_w3 | gpiov2 → gpiov2 OUT | rise | 0.000 | 0.008 | 0.029 | 0.136 | 16.7 |
| ss | met3_l1600_w3 | gpiov2 → gpiov2 OUT | fall | 0.000 | 0.006 | 0.024 | 0.098 | 17.4 |
| ss | met3_l2400_w0p5 | gpiov2 → gpiov2 OUT | rise | 0.002 | 0.009 | 0.330 | 1.512 | 18.8 |
| ss | met3_l2400_w0p5 | gpiov2 → gpiov2 OUT | fall | 0.002 | 0.006 | 0.263 | 1.242 | 19.1 |
| ss | met3_l2400_w3 | gpiov2 → gpiov2 OUT | rise | 0.001 | 0.007 | 0.058 | 0.203 | 22.6 |
| ss | met3_l2400_w3 | gpiov2 → gpiov2 OUT | fall | 0.001 | 0.006 | 0.048 | 0.164 | 22.0 |
| ss | met3_l3200_w0p5 | gpiov2 → gpiov2 OUT | rise | 0.003 | 0.005 | 0.549 | 2.046 | 23.8 |
| ss | met3_l3200_w0p5 | gpiov2 → gpiov2 OUT | fall | 0.002 | 0.001 | 0.438 | 1.861 | 23.0 |
| ss | met3_l3200_w3 | gpiov2 → gpiov2 OUT | rise | 0.001 | 0.007 | 0.096 | 0.275 | 27.8 |
| ss | met3_l3200_w3 | gpiov2 → gpiov2 OUT | fall | 0.001 | 0.006 | 0.080 | 0.231 | 26.0 |
| ss | met3_l4000_w0p5 | gpiov2 → gpiov2 OUT | rise | 0.003 | 0.000 | 0.810 | 2.595 | 28.4 |
| ss | met3_l4000_w0p5 | gpiov2 → gpiov2 OUT | fall | 0.003 | 0.004 | 0.651 | 2.522 | 26.6 |
| ss | met3_l4000_w3 | gpiov2 → gpiov2 OUT | rise | 0.001 | 0.007 | 0.140 | 0.337 | 32.3 |
| ss | met3_l4000_w3 | gpiov2 → gpiov2 OUT | fall | 0.001 | 0.006 | 0.118 | 0.301 | 29.6 |

| corner | line | path | edge | model delay | model slew | lumped C delay | lumped C slew | wire share (%) |
|---|---|---|---|---|---|---|---|---|
| ff | met3_l803_w0p5 | buf_8 → a21oi_2 A1 | rise | 0.002 | 0.002 | 0.141 | 0.148 | 47.7 |
| ff | met3_l803_w0p5 | buf_8 → a21oi_2 A1 | fall | 0.001 | 0.002 | 0.142 | 0.162 | 25.9 |
| ff | met3_l803_w3 | buf_8 → a21oi_2 A1 | rise | 0.000 | 0.001 | 0.027 | 0.025 | 54.4 |
| ff | met3_l803_w3 | buf_8 → a21oi_2 A1 | fall | 0.000 | 0.001 | 0.030 | 0.033 | 29.7 |
| ff | met3_l1000_w0p5 | buf_8 → a21oi_2 A1 | rise | 0.002 | 0.003 | 0.188 | 0.177 | 53.1 |
| ff | met3_l1000_w0p5 | buf_8 → a21oi_2 A1 | fall | 0.002 | 0.003 | 0.198 | 0.237 | 29.3 |
| ff | met3_l1000_w3 | buf_8 → a21oi_2 A1 | rise | 0.000 | 0.001 | 0.036 | 0.031 | 59.6 |
| ff | met3_l1000_w3 | buf_8 → a21oi_2 A1 | fall | 0.000 | 0.001 | 0.041 | 0.046 | 33.2 |
| ff | met3_l1600_w0p5 | buf_8 → a21oi_2 A1 | rise | 0.005 | 0.004 | 0.339 | 0.284 | 64.4 |
| ff | met3_l1600_w0p5 | buf_8 → a21oi_2 A1 | fall | 0.005 | 0.005 | 0.402 | 0.459 | 37.4 |
| ff | met3_l1600_w3 | buf_8 → a21oi_2 A1 | rise | 0.001 | 0.001 | 0.065 | 0.050 | 70.0 |
| ff | met3_l1600_w3 | buf_8 → a21oi_2 A1 | fall | 0.001 | 0.001 | 0.085 | 0.079 | 41.6 |
| ff | met3_l2400_w0p5 | buf_8 → a21oi_2 A1 | rise | 0.004 | 0.003 | 0.555 | 0.435 | 73.1 |
| ff | met3_l2400_w0p5 | buf_8 → a21oi_2 A1 | fall | 0.005 | 0.004 | 0.733 | 0.817 | 45.6 |
| ff | met3_l2400_w3 | buf_8 → a21oi_2 A1 | rise | 0.001 | 0.001 | 0.105 | 0.077 | 77.7 |
| ff | met3_l2400_w3 | buf_8 → a21oi_2 A1 | fall | 0.001 | 0.001 | 0.155 | 0.130 | 49.6 |
| ff | met3_l3200_w0p5 | buf_8 → a21oi_2 A1 | rise | 0.003 | 0.003 | 0.781 | 0.590 | 78.5 |
| ff | met3_l3200_w0p5 | buf_8 → a21oi_2 A1 | fall | 0.004 | 0.003 | 1.106 | 1.227 | 52.0 |
| ff | met3_l3200_w3 | buf_8 → a21oi_2 A1 | rise | 0.000 | 0.001 | 0.148 | 0.103 | 82.3 |
| ff | met3_l3200_w3 | buf_8 → a21oi_2 A1 | fall | 0.001 | 0.001 | 0.236 | 0.182 | 55.6 |
| ff | met3_l4000_w0p5 | buf_8 → a21oi_2 A1 | rise | 0.002 | 0.002 | 1.011 | 0.747 | 82.1 |
| ff | met3_l4000_w0p5 | buf_8 → a21oi_2 A1 | fall | 0.004 | 0.002 | 1.504 | 1.673 | 57.3 |
| ff | met3_l4000_w3 | buf_8 → a21oi_2 A1 | rise | 0.000 | 0.001 | 0.192 | 0.130 | 85.3 |
| ff | met3_l4000_w3 | buf_8 → a21oi_2 A1 | fall | 0.001 | 0.001 | 0.322 | 0.236 | 60.4 |
| ff | met3_l803_w0p5 | buf_8 → a21oi_2 A2 | rise | 0.001 | 0.002 | 0.144 | 0.148 | 47.5 |
| ff | met3_l803_w0p5 | buf_8 → a21oi_2 A2 | fall | 0.001 | 0.002 | 0.142 | 0.169 | 25.7 |
| ff | met3_l803_w3 | buf_8 → a21oi_2 A2 | rise | 0.000 | 0.001 | 0.028 | 0.025 | 54.2 |
| ff | met3_l803_w3 | buf_8 → a21oi_2 A2 | fall | 0.000 | 0.001 | 0.030 | 0.035 | 29.5 |
| ff | met3_l1000_w0p5 | buf_8 → a21oi_2 A2 | rise | 0.002 | 0.003 | 0.189 | 0.178 | 52.9 |
| ff | met3_l1000_w0p5 | buf_8 → a21oi_2 A2 | fall | 0.002 | 0.003 | 0.199 | 0.243 | 29.1 |
| ff | met3_l1000_w3 | buf_8 → a21oi_2 A2 | rise | 0.000 | 0.001 | 0.036 | 0.031 | 59.4 |
| ff | met3_l1000_w3 | buf_8 → a21oi_2 A2 | fall | 0.001 | 0.001 | 0.042 | 0.046 | 33.0 |
| ff | met3_l1600_w0p5 | buf_8 → a21oi_2 A2 | rise | 0.005 | 0.004 | 0.340 | 0.286 | 64.2 |
| ff | met3_l1600_w0p5 | buf_8 → a21oi_2 A2 | fall | 0.005 | 0.005 | 0.403 | 0.466 | 37.3 |
| ff | met3_l1600_w3 | buf_8 → a21oi_2 A2 | rise | 0.001 | 0.001 | 0.065 | 0.051 | 69.9 |
| ff | met3_l1600_w3 | buf_8 → a21oi_2 A2 | fall | 0.001 | 0.001 | 0.085 | 0.079 | 41.4 |
| ff | met3_l2400_w0p5 | buf_8 → a21oi_2 A2 | rise | 0.003 | 0.003 | 0.559 | 0.437 | 73.0 |
| ff | met3_l2400_w0p5 | buf_8 → a21oi_2 A2 | fall | 0.005 | 0.003 | 0.735 | 0.820 | 45.5 |
| ff | met3_l2400_w3 | buf_8 → a21oi_2 A2 | rise | 0.001 | 0.001 | 0.106 | 0.077 | 77.6 |
| ff | met3_l2400_w3 | buf_8 → a21oi_2 A2 | fall | 0.001 | 0.001 | 0.156 | 0.130 | 49.4 |
| ff | met3_l3200_w0p5 | buf_8 → a21oi_2 A2 | rise | 0.003 | 0.003 | 0.786 | 0.591 | 78.4 |
| ff | met3_l3200_w0p5 | buf_8 → a21oi_2 A2 | fall | 0.004 | 0.002 | 1.108 | 1.226 | 51.9 |
| ff | met3_l3200_w3 | buf_8 → a21oi_2 A2 | rise | 0.000 | 0.001 | 0.148 | 0.103 | 82.2 |
| ff | met3_l3200_w3 | buf_8 → a21oi_2 A2 | fall | 0.001 | 0.001 | 0.236 | 0.181 | 55.5 |
| ff | met3_l4000_w0p5 | buf_8 → a21oi_2 A2 | rise | 0.002 | 0.002 | 1.013 | 0.748 | 82.1 |
| ff | met3_l4000_w0p5 | buf_8 → a21oi_2 A2 | fall | 0.004 | 0.002 | 1.506 | 1.665 | 57.1 |
| ff | met3_l4000_w3 | buf_8 → a21oi_2 A2 | rise | 0.000 | 0.001 | 0.192 | 0.130 | 85.2 |
| ff | met3_l4000_w3 | buf_8 → a21oi_2 A2 | fall | 0.001 | 0.001 | 0.323 | 0.234 | 60.3 |
| ff | met3_l803_w0p5 | buf_8 → a21oi_2 B1 | rise | 0.002 | 0.002 | 0.145 | 0.136 | 48.0 |
| ff | met3_l803_w0p5 | buf_8 → a21oi_2 B1 | fall | 0.001 | 0.002 | 0.141 | 0.164 | 25.9 |
| ff | met3_l803_w3 | buf_8 → a21oi_2 B1 | rise | 0.000 | 0.001 | 0.028 | 0.024 | 54.6 |
| ff | met3_l803_w3 | buf_8 → a21oi_2 B1 | fall | 0.000 | 0.001 | 0.030 | 0.034 | 29.7 |
| ff | met3_l1000_w0p5 | buf_8 → a21oi_2 B1 | rise | 0.002 | 0.003 | 0.192 | 0.170 | 53.3 |
| ff | met3_l1000_w0p5 | buf_8 → a21oi_2 B1 | fall | 0.002 | 0.003 | 0.198 | 0.241 | 29.2 |
| ff | met3_l1000_w3 | buf_8 → a21oi_2 B1 | rise | 0.000 | 0.001 | 0.037 | 0.030 | 59.8 |
| ff | met3_l1000_w3 | buf_8 → a21oi_2 B1 | fall | 0.001 | 0.001 | 0.041 | 0.047 | 33.2 |
| ff | met3_l1600_w0p5 | buf_8 → a21oi_2 B1 | rise | 0.005 | 0.004 | 0.346 | 0.283 | 64.6 |
| ff | met3_l1600_w0p5 | buf_8 → a21oi_2 B1 | fall | 0.005 | 0.005 | 0.402 | 0.471 | 37.4 |
| ff | met3_l1600_w3 | buf_8 → a21oi_2 B1 | rise | 0.001 | 0.001 | 0.066 | 0.050 | 70.2 |
| ff | met3_l1600_w3 | buf_8 → a21oi_2 B1 | fall | 0.001 | 0.001 | 0.085 | 0.081 | 41.6 |
| ff | met3_l2400_w0p5 | buf_8 → a21oi_2 B1 | rise | 0.003 | 0.003 | 0.567 | 0.435 | 73.3 |
| ff | met3_l2400_w0p5 | buf_8 → a21oi_2 B1 | fall | 0.005 | 0.004 | 0.733 | 0.834 | 45.6 |
| ff | met3_l2400_w3 | buf_8 → a21oi_2 B1 | rise | 0.001 | 0.001 | 0.108 | 0.077 | 77.8 |
| ff | met3_l2400_w3 | buf_8 → a21oi_2 B1 | fall | 0.001 | 0.001 | 0.155 | 0.133 | 49.6 |
| ff | met3_l3200_w0p5 | buf_8 → a21oi_2 B1 | rise | 0.003 | 0.003 | 0.796 | 0.589 | 78.6 |
| ff | met3_l3200_w0p5 | buf_8 → a21oi_2 B1 | fall | 0.004 | 0.003 | 1.106 | 1.248 | 52.0 |
| ff | met3_l3200_w3 | buf_8 → a21oi_2 B1 | rise | 0.000 | 0.001 | 0.151 | 0.103 | 82.3 |
| ff | met3_l3200_w3 | buf_8 → a21oi_2 B1 | fall | 0.001 | 0.001 | 0.236 | 0.184 | 55.6 |
| ff | met3_l4000_w0p5 | buf_8 → a21oi_2 B1 | rise | 0.002 | 0.002 | 1.027 | 0.746 | 82.3 |
| ff | met3_l4000_w0p5 | buf_8 → a21oi_2 B1 | fall | 0.004 | 0.002 | 1.504 | 1.695 | 57.3 |
| ff | met3_l4000_w3 | buf_8 → a21oi_2 B1 | rise | 0.000 | 0.001 | 0.195 | 0.130 | 85.3 |
| ff | met3_l4000_w3 | buf_8 → a21oi_2 B1 | fall | 0.001 | 0.001 | 0.322 | 0.239 | 60.4 |
| ff | met3_l803_w0p5 | buf_8 → mux2_1 A0 | rise | 0.002 | 0.002 | 0.133 | 0.130 | 49.0 |
| ff | met3_l803_w0p5 | buf_8 → mux2_1 A0 | fall | 0.001 | 0.002 | 0.133 | 0.157 | 27.1 |
| ff | met3_l803_w3 | buf_8 → mux2_1 A0 | rise | 0.000 | 0.001 | 0.026 | 0.023 | 55.6 |
| ff | met3_l803_w3 | buf_8 → mux2_1 A0 | fall | 0.000 | 0.001 | 0.028 | 0.031 | 30.9 |
| ff | met3_l1000_w0p5 | buf_8 → mux2_1 A0 | rise | 0.002 | 0.003 | 0.178 | 0.168 | 54.3 |
| ff | met3_l1000_w0p5 | buf_8 → mux2_1 A0 | fall | 0.002 | 0.003 | 0.188 | 0.219 | 30.4 |
| ff | met3_l1000_w3 | buf_8 → mux2_1 A0 | rise | 0.000 | 0.001 | 0.035 | 0.031 | 60.8 |
| ff | met3_l1000_w3 | buf_8 → mux2_1 A0 | fall | 0.001 | 0.001 | 0.040 | 0.041 | 34.4 |
| ff | met3_l1600_w0p5 | buf_8 → mux2_1 A0 | rise | 0.005 | 0.005 | 0.327 | 0.284 | 65.4 |
| ff | met3_l1600_w0p5 | buf_8 → mux2_1 A0 | fall | 0.005 | 0.005 | 0.389 | 0.436 | 38.5 |
| ff | met3_l1600_w3 | buf_8 → mux2_1 A0 | rise | 0.001 | 0.001 | 0.063 | 0.051 | 71.0 |
| ff | met3_l1600_w3 | buf_8 → mux2_1 A0 | fall | 0.001 | 0.001 | 0.083 | 0.077 | 42.7 |
| ff | met3_l2400_w0p5 | buf_8 → mux2_1 A0 | rise | 0.004 | 0.003 | 0.543 | 0.437 | 74.0 |
| ff | met3_l2400_w0p5 | buf_8 → mux2_1 A0 | fall | 0.005 | 0.004 | 0.718 | 0.786 | 46.6 |
| ff | met3_l2400_w3 | buf_8 → mux2_1 A0 | rise | 0.001 | 0.001 | 0.104 | 0.076 | 78.5 |
| ff | met3_l2400_w3 | buf_8 → mux2_1 A0 | fall | 0.001 | 0.001 | 0.153 | 0.126 | 50.6 |
| ff | met3_l3200_w0p5 | buf_8 → mux2_1 A0 | rise | 0.003 | 0.003 | 0.768 | 0.588 | 79.2 |
| ff | met3_l3200_w0p5 | buf_8 → mux2_1 A0 | fall | 0.004 | 0.003 | 1.089 | 1.185 | 52.9 |
| ff | met3_l3200_w3 | buf_8 → mux2_1 A0 | rise | 0.000 | 0.001 | 0.146 | 0.103 | 82.9 |
| ff | met3_l3200_w3 | buf_8 → mux2_1 A0 | fall | 0.001 | 0.001 | 0.233 | 0.176 | 56.5 |
| ff | met3_l4000_w0p5 | buf_8 → mux2_1 A0 | rise | 0.002 | 0.002 | 0.997 | 0.743 | 82.8 |
| ff | met3_l4000_w0p5 | buf_8 → mux2_1 A0 | fall | 0.004 | 0.002 | 1.486 | 1.619 | 58.1 |
| ff | met3_l4000_w3 | buf_8 → mux2_1 A0 | rise | 0.000 | 0.001 | 0.190 | 0.129 | 85.8 |
| ff | met3_l4000_w3 | buf_8 → mux2_1 A0 | fall | 0.001 | 0.001 | 0.319 | 0.227 | 61.2 |
| ff | met3_l803_w0p5 | buf_8 → mux2_1 A1 | rise | 0.002 | 0.002 | 0.133 | 0.133 | 48.8 |
| ff | met3_l803_w0p5 | buf_8 → mux2_1 A1 | fall | 0.001 | 0.002 | 0.134 | 0.160 | 27.0 |
| ff | met3_l803_w3 | buf_8 → mux2_1 A1 | rise | 0.000 | 0.001 | 0.026 | 0.025 | 55.5 |
| ff | met3_l803_w3 | buf_8 → mux2_1 A1 | fall | 0.000 | 0.001 | 0.028 | 0.031 | 30.8 |
| ff | met3_l1000_w0p5 | buf_8 → mux2_1 A1 | rise | 0.002 | 0.003 | 0.179 | 0.172 | 54.2 |
| ff | met3_l1000_w0p5 | buf_8 → mux2_1 A1 | fall | 0.002 | 0.003 | 0.189 | 0.221 | 30.3 |
| ff | met3_l1000_w3 | buf_8 → mux2_1 A1 | rise | 0.000 | 0.001 | 0.035 | 0.031 | 60.7 |
| ff | met3_l1000_w3 | buf_8 → mux2_1 A1 | fall | 0.001 | 0.001 | 0.040 | 0.041 | 34.3 |
| ff | met3_l1600_w0p5 | buf_8 → mux2_1 A1 | rise | 0.005 | 0.005 | 0.328 | 0.288 | 65.3 |
| ff | met3_l1600_w0p5 | buf_8 → mux2_1 A1 | fall | 0.005 | 0.005 | 0.391 | 0.438 | 38.4 |
| ff | met3_l1600_w3 | buf_8 → mux2_1 A1 | rise | 0.001 | 0.001 | 0.063 | 0.051 | 70.9 |
| ff | met3_l1600_w3 | buf_8 → mux2_1 A1 | fall | 0.001 | 0.001 | 0.083 | 0.078 | 42.6 |
| ff | met3_l2400_w0p5 | buf_8 → mux2_1 A1 | rise | 0.004 | 0.003 | 0.544 | 0.440 | 73.9 |
| ff | met3_l2400_w0p5 | buf_8 → mux2_1 A1 | fall | 0.005 | 0.004 | 0.719 | 0.790 | 46.5 |
| ff | met3_l2400_w3 | buf_8 → mux2_1 A1 | rise | 0.001 | 0.001 | 0.104 | 0.077 | 78.4 |
| ff | met3_l2400_w3 | buf_8 → mux2_1 A1 | fall | 0.001 | 0.001 | 0.153 | 0.126 | 50.5 |
| ff | met3_l3200_w0p5 | buf_8 → mux2_1 A1 | rise | 0.003 | 0.003 | 0.770 | 0.590 | 79.2 |
| ff | met3_l3200_w0p5 | buf_8 → mux2_1 A1 | fall | 0.004 | 0.003 | 1.091 | 1.188 | 52.9 |
| ff | met3_l3200_w3 | buf_8 → mux2_1 A1 | rise | 0.000 | 0.001 | 0.146 | 0.103 | 82.9 |
| ff | met3_l3200_w3 | buf_8 → mux2_1 A1 | fall | 0.001 | 0.001 | 0.233 | 0.177 | 56.4 |
| ff | met3_l4000_w0p5 | buf_8 → mux2_1 A1 | rise | 0.002 | 0.002 | 0.999 | 0.745 | 82.7 |
| ff | met3_l4000_w0p5 | buf_8 → mux2_1 A1 | fall | 0.004 | 0.002 | 1.488 | 1.623 | 58.0 |
| ff | met3_l4000_w3 | buf_8 → mux2_1 A1 | rise | 0.000 | 0.001 | 0.190 | 0.129 | 85.8 |
| ff | met3_l4000_w3 | buf_8 → mux2_1 A1 | fall | 0.001 | 0.001 | 0.320 | 0.228 | 61.1 |
| ff | met3_l803_w0p5 | buf_8 → mux2_1 S | rise | 0.002 | 0.002 | 0.140 | 0.145 | 48.1 |
| ff | met3_l803_w0p5 | buf_8 → mux2_1 S | fall | 0.001 | 0.002 | 0.139 | 0.162 | 26.2 |
| ff | met3_l803_w3 | buf_8 → mux2_1 S | rise | 0.000 | 0.001 | 0.027 | 0.025 | 54.8 |
| ff | met3_l803_w3 | buf_8 → mux2_1 S | fall | 0.000 | 0.001 | 0.029 | 0.030 | 29.9 |
| ff | met3_l1000_w0p5 | buf_8 → mux2_1 S | rise | 0.002 | 0.003 | 0.186 | 0.181 | 53.5 |
| ff | met3_l1000_w0p5 | buf_8 → mux2_1 S | fall | 0.002 | 0.003 | 0.195 | 0.227 | 29.5 |
| ff | met3_l1000_w3 | buf_8 → mux2_1 S | rise | 0.000 | 0.001 | 0.036 | 0.033 | 60.0 |
| ff | met3_l1000_w3 | buf_8 → mux2_1 S | fall | 0.001 | 0.001 | 0.041 | 0.045 | 33.5 |
| ff | met3_l1600_w0p5 | buf_8 → mux2_1 S | rise | 0.005 | 0.004 | 0.337 | 0.293 | 64.7 |
| ff | met3_l1600_w0p5 | buf_8 → mux2_1 S | fall | 0.005 | 0.005 | 0.398 | 0.452 | 37.7 |
| ff | met3_l1600_w3 | buf_8 → mux2_1 S | rise | 0.001 | 0.001 | 0.065 | 0.051 | 70.4 |
| ff | met3_l1600_w3 | buf_8 → mux2_1 S | fall | 0.001 | 0.001 | 0.084 | 0.080 | 41.8 |
| ff | met3_l2400_w0p5 | buf_8 → mux2_1 S | rise | 0.004 | 0.003 | 0.555 | 0.442 | 73.4 |
| ff | met3_l2400_w0p5 | buf_8 → mux2_1 S | fall | 0.005 | 0.003 | 0.728 | 0.808 | 45.9 |
| ff | met3_l2400_w3 | buf_8 → mux2_1 S | rise | 0.001 | 0.001 | 0.106 | 0.077 | 78.0 |
| ff | met3_l2400_w3 | buf_8 → mux2_1 S | fall | 0.001 | 0.001 | 0.155 | 0.128 | 49.8 |
| ff | met3_l3200_w0p5 | buf_8 → mux2_1 S | rise | 0.003 | 0.003 | 0.782 | 0.594 | 78.8 |
| ff | met3_l3200_w0p5 | buf_8 → mux2_1 S | fall | 0.004 | 0.002 | 1.101 | 1.211 | 52.2 |
| ff | met3_l3200_w3 | buf_8 → mux2_1 S | rise | 0.000 | 0.001 | 0.149 | 0.103 | 82.5 |
| ff | met3_l3200_w3 | buf_8 → mux2_1 S | fall | 0.001 | 0.001 | 0.235 | 0.180 | 55.8 |
| ff | met3_l4000_w0p5 | buf_8 → mux2_1 S | rise | 0.002 | 0.002 | 1.013 | 0.749 | 82.4 |
| ff | met3_l4000_w0p5 | buf_8 → mux2_1 S | fall | 0.004 | 0.002 | 1.498 | 1.651 | 57.5 |
| ff | met3_l4000_w3 | buf_8 → mux2_1 S | rise | 0.000 | 0.001 | 0.192 | 0.130 | 85.5 |
| ff | met3_l4000_w3 | buf_8 → mux2_1 S | fall | 0.001 | 0.001 | 0.321 | 0.232 | 60.6 |
| ff | met3_l803_w0p5 | buf_8 → gpiov2 OUT | rise | 0.001 | 0.002 | 0.157 | 0.159 | 45.1 |
| ff | met3_l803_w0p5 | buf_8 → gpiov2 OUT | fall | 0.001 | 0.002 | 0.159 | 0.208 | 23.7 |
| ff | met3_l803_w3 | buf_8 → gpiov2 OUT | rise | 0.000 | 0.001 | 0.030 | 0.028 | 51.8 |
| ff | met3_l803_w3 | buf_8 → gpiov2 OUT | fall | 0.000 | 0.001 | 0.032 | 0.035 | 27.4 |
| ff | met3_l1000_w0p5 | buf_8 → gpiov2 OUT | rise | 0.002 | 0.002 | 0.206 | 0.194 | 50.6 |
| ff | met3_l1000_w0p5 | buf_8 → gpiov2 OUT | fall | 0.002 | 0.002 | 0.217 | 0.263 | 27.1 |
| ff | met3_l1000_w3 | buf_8 → gpiov2 OUT | rise | 0.000 | 0.001 | 0.039 | 0.034 | 57.1 |
| ff | met3_l1000_w3 | buf_8 → gpiov2 OUT | fall | 0.000 | 0.001 | 0.045 | 0.046 | 31.0 |
| ff | met3_l1600_w0p5 | buf_8 → gpiov2 OUT | rise | 0.004 | 0.004 | 0.361 | 0.314 | 62.1 |
| ff | met3_l1600_w0p5 | buf_8 → gpiov2 OUT | fall | 0.005 | 0.005 | 0.429 | 0.498 | 35.4 |
| ff | met3_l1600_w3 | buf_8 → gpiov2 OUT | rise | 0.001 | 0.001 | 0.068 | 0.058 | 67.9 |
| ff | met3_l1600_w3 | buf_8 → gpiov2 OUT | fall | 0.001 | 0.001 | 0.089 | 0.085 | 39.5 |
| ff | met3_l2400_w0p5 | buf_8 → gpiov2 OUT | rise | 0.003 | 0.003 | 0.582 | 0.479 | 71.2 |
| ff | met3_l2400_w0p5 | buf_8 → gpiov2 OUT | fall | 0.004 | 0.003 | 0.766 | 0.867 | 43.8 |
| ff | met3_l2400_w3 | buf_8 → gpiov2 OUT | rise | 0.001 | 0.001 | 0.110 | 0.079 | 76.0 |
| ff | met3_l2400_w3 | buf_8 → gpiov2 OUT | fall | 0.001 | 0.001 | 0.161 | 0.135 | 47.7 |
| ff | met3_l3200_w0p5 | buf_8 → gpiov2 OUT | rise | 0.003 | 0.002 | 0.811 | 0.610 | 76.9 |
| ff | met3_l3200_w0p5 | buf_8 → gpiov2 OUT | fall | 0.004 | 0.002 | 1.143 | 1.276 | 50.3 |
| ff | met3_l3200_w3 | buf_8 → gpiov2 OUT | rise | 0.000 | 0.001 | 0.153 | 0.105 | 80.8 |
| ff | met3_l3200_w3 | buf_8 → gpiov2 OUT | fall | 0.001 | 0.001 | 0.242 | 0.187 | 53.9 |
| ff | met3_l4000_w0p5 | buf_8 → gpiov2 OUT | rise | 0.002 | 0.002 | 1.042 | 0.763 | 80.7 |
| ff | met3_l4000_w0p5 | buf_8 → gpiov2 OUT | fall | 0.004 | 0.002 | 1.543 | 1.720 | 55.7 |
| ff | met3_l4000_w3 | buf_8 → gpiov2 OUT | rise | 0.000 | 0.001 | 0.196 | 0.131 | 84.0 |
| ff | met3_l4000_w3 | buf_8 → gpiov2 OUT | fall | 0.001 | 0.001 | 0.329 | 0.239 | 58.8 |
| ff | met3_l803_w0p5 | clkbuf_4 → a21oi_2 A1 | rise | 0.001 | 0.001 | 0.082 | 0.073 | 55.8 |
| ff | met3_l803_w0p5 | clkbuf_4 → a21oi_2 A1 | fall | 0.001 | 0.001 | 0.081 | 0.084 | 38.5 |
| ff | met3_l803_w3 | clkbuf_4 → a21oi_2 A1 | rise | 0.000 | 0.000 | 0.016 | 0.013 | 62.4 |
| ff | met3_l803_w3 | clkbuf_4 → a21oi_2 A1 | fall | 0.000 | 0.000 | 0.016 | 0.016 | 44.0 |
| ff | met3_l1000_w0p5 | clkbuf_4 → a21oi_2 A1 | rise | 0.001 | 0.002 | 0.108 | 0.091 | 61.0 |
| ff | met3_l1000_w0p5 | clkbuf_4 → a21oi_2 A1 | fall | 0.001 | 0.002 | 0.111 | 0.112 | 42.9 |
| ff | met3_l1000_w3 | clkbuf_4 → a21oi_2 A1 | rise | 0.000 | 0.000 | 0.021 | 0.016 | 67.2 |
| ff | met3_l1000_w3 | clkbuf_4 → a21oi_2 A1 | fall | 0.000 | 0.001 | 0.022 | 0.021 | 48.5 |
| ff | met3_l1600_w0p5 | clkbuf_4 → a21oi_2 A1 | rise | 0.002 | 0.003 | 0.194 | 0.147 | 71.3 |
| ff | met3_l1600_w0p5 | clkbuf_4 → a21oi_2 A1 | fall | 0.003 | 0.003 | 0.217 | 0.195 | 52.8 |
| ff | met3_l1600_w3 | clkbuf_4 → a21oi_2 A1 | rise | 0.000 | 0.001 | 0.037 | 0.026 | 76.4 |
| ff | met3_l1600_w3 | clkbuf_4 → a21oi_2 A1 | fall | 0.001 | 0.001 | 0.044 | 0.034 | 58.6 |
| ff | met3_l2400_w0p5 | clkbuf_4 → a21oi_2 A1 | rise | 0.002 | 0.002 | 0.314 | 0.222 | 78.8 |
| ff | met3_l2400_w0p5 | clkbuf_4 → a21oi_2 A1 | fall | 0.003 | 0.002 | 0.378 | 0.303 | 61.8 |
| ff | met3_l2400_w3 | clkbuf_4 → a21oi_2 A1 | rise | 0.000 | 0.001 | 0.059 | 0.039 | 82.9 |
| ff | met3_l2400_w3 | clkbuf_4 → a21oi_2 A1 | fall | 0.000 | 0.001 | 0.075 | 0.051 | 67.1 |
| ff | met3_l3200_w0p5 | clkbuf_4 → a21oi_2 A1 | rise | 0.001 | 0.002 | 0.437 | 0.297 | 83.2 |
| ff | met3_l3200_w0p5 | clkbuf_4 → a21oi_2 A1 | fall | 0.002 | 0.002 | 0.550 | 0.415 | 67.9 |
| ff | met3_l3200_w3 | clkbuf_4 → a21oi_2 A1 | rise | 0.000 | 0.001 | 0.082 | 0.052 | 86.6 |
| ff | met3_l3200_w3 | clkbuf_4 → a21oi_2 A1 | fall | 0.000 | 0.001 | 0.108 | 0.068 | 72.8 |
| ff | met3_l4000_w0p5 | clkbuf_4 → a21oi_2 A1 | rise | 0.001 | 0.002 | 0.561 | 0.374 | 86.2 |
| ff | met3_l4000_w0p5 | clkbuf_4 → a21oi_2 A1 | fall | 0.002 | 0.002 | 0.727 | 0.528 | 72.5 |
| ff | met3_l4000_w3 | clkbuf_4 → a21oi_2 A1 | rise | 0.000 | 0.001 | 0.105 | 0.065 | 88.9 |
| ff | met3_l4000_w3 | clkbuf_4 → a21oi_2 A1 | fall | 0.000 | 0.001 | 0.143 | 0.085 | 76.8 |
| ff | met3_l803_w0p5 | clkbuf_4 → a21oi_2 A2 | rise | 0.001 | 0.001 | 0.083 | 0.073 | 55.5 |
| ff | met3_l803_w0p5 | clkbuf_4 → a21oi_2 A2 | fall | 0.001 | 0.001 | 0.081 | 0.084 | 38.2 |
| ff | met3_l803_w3 | clkbuf_4 → a21oi_2 A2 | rise | 0.000 | 0.000 | 0.016 | 0.013 | 62.1 |
| ff | met3_l803_w3 | clkbuf_4 → a21oi_2 A2 | fall | 0.000 | 0.000 | 0.016 | 0.016 | 43.7 |
| ff | met3_l1000_w0p5 | clkbuf_4 → a21oi_2 A2 | rise | 0.001 | 0.002 | 0.110 | 0.092 | 60.7 |
| ff | met3_l1000_w0p5 | clkbuf_4 → a21oi_2 A2 | fall | 0.001 | 0.002 | 0.111 | 0.110 | 42.6 |
| ff | met3_l1000_w3 | clkbuf_4 → a21oi_2 A2 | rise | 0.000 | 0.000 | 0.021 | 0.016 | 67.0 |
| ff | met3_l1000_w3 | clkbuf_4 → a21oi_2 A2 | fall | 0.000 | 0.001 | 0.023 | 0.020 | 48.2 |
| ff | met3_l1600_w0p5 | clkbuf_4 → a21oi_2 A2 | rise | 0.002 | 0.003 | 0.196 | 0.147 | 71.0 |
| ff | met3_l1600_w0p5 | clkbuf_4 → a21oi_2 A2 | fall | 0.003 | 0.003 | 0.218 | 0.190 | 52.6 |
| ff | met3_l1600_w3 | clkbuf_4 → a21oi_2 A2 | rise | 0.000 | 0.001 | 0.037 | 0.026 | 76.2 |
| ff | met3_l1600_w3 | clkbuf_4 → a21oi_2 A2 | fall | 0.001 | 0.001 | 0.044 | 0.034 | 58.3 |
| ff | met3_l2400_w0p5 | clkbuf_4 → a21oi_2 A2 | rise | 0.002 | 0.002 | 0.314 | 0.222 | 78.6 |
| ff | met3_l2400_w0p5 | clkbuf_4 → a21oi_2 A2 | fall | 0.003 | 0.002 | 0.379 | 0.300 | 61.5 |
| ff | met3_l2400_w3 | clkbuf_4 → a21oi_2 A2 | rise | 0.000 | 0.001 | 0.059 | 0.039 | 82.7 |
| ff | met3_l2400_w3 | clkbuf_4 → a21oi_2 A2 | fall | 0.000 | 0.001 | 0.075 | 0.051 | 66.9 |
| ff | met3_l3200_w0p5 | clkbuf_4 → a21oi_2 A2 | rise | 0.001 | 0.002 | 0.437 | 0.298 | 83.1 |
| ff | met3_l3200_w0p5 | clkbuf_4 → a21oi_2 A2 | fall | 0.002 | 0.002 | 0.551 | 0.411 | 67.7 |
| ff | met3_l3200_w3 | clkbuf_4 → a21oi_2 A2 | rise | 0.000 | 0.001 | 0.082 | 0.052 | 86.4 |
| ff | met3_l3200_w3 | clkbuf_4 → a21oi_2 A2 | fall | 0.000 | 0.001 | 0.109 | 0.069 | 72.6 |
| ff | met3_l4000_w0p5 | clkbuf_4 → a21oi_2 A2 | rise | 0.001 | 0.002 | 0.560 | 0.374 | 86.0 |
| ff | met3_l4000_w0p5 | clkbuf_4 → a21oi_2 A2 | fall | 0.002 | 0.002 | 0.728 | 0.527 | 72.3 |
| ff | met3_l4000_w3 | clkbuf_4 → a21oi_2 A2 | rise | 0.000 | 0.001 | 0.105 | 0.066 | 88.8 |
| ff | met3_l4000_w3 | clkbuf_4 → a21oi_2 A2 | fall | 0.000 | 0.001 | 0.143 | 0.086 | 76.6 |
| ff | met3_l803_w0p5 | clkbuf_4 → a21oi_2 B1 | rise | 0.001 | 0.001 | 0.085 | 0.073 | 56.0 |
| ff | met3_l803_w0p5 | clkbuf_4 → a21oi_2 B1 | fall | 0.001 | 0.001 | 0.081 | 0.088 | 38.5 |
| ff | met3_l803_w3 | clkbuf_4 → a21oi_2 B1 | rise | 0.000 | 0.000 | 0.016 | 0.013 | 62.5 |
| ff | met3_l803_w3 | clkbuf_4 → a21oi_2 B1 | fall | 0.000 | 0.000 | 0.016 | 0.017 | 43.9 |
| ff | met3_l1000_w0p5 | clkbuf_4 → a21oi_2 B1 | rise | 0.001 | 0.002 | 0.113 | 0.091 | 61.2 |
| ff | met3_l1000_w0p5 | clkbuf_4 → a21oi_2 B1 | fall | 0.001 | 0.002 | 0.111 | 0.117 | 42.8 |
| ff | met3_l1000_w3 | clkbuf_4 → a21oi_2 B1 | rise | 0.000 | 0.000 | 0.022 | 0.016 | 67.4 |
| ff | met3_l1000_w3 | clkbuf_4 → a21oi_2 B1 | fall | 0.000 | 0.001 | 0.022 | 0.021 | 48.5 |
| ff | met3_l1600_w0p5 | clkbuf_4 → a21oi_2 B1 | rise | 0.002 | 0.003 | 0.201 | 0.146 | 71.4 |
| ff | met3_l1600_w0p5 | clkbuf_4 → a21oi_2 B1 | fall | 0.003 | 0.003 | 0.217 | 0.202 | 52.8 |
| ff | met3_l1600_w3 | clkbuf_4 → a21oi_2 B1 | rise | 0.000 | 0.001 | 0.038 | 0.026 | 76.5 |
| ff | met3_l1600_w3 | clkbuf_4 → a21oi_2 B1 | fall | 0.001 | 0.001 | 0.044 | 0.035 | 58.5 |
| ff | met3_l2400_w0p5 | clkbuf_4 → a21oi_2 B1 | rise | 0.002 | 0.002 | 0.322 | 0.222 | 78.9 |
| ff | met3_l2400_w0p5 | clkbuf_4 → a21oi_2 B1 | fall | 0.003 | 0.002 | 0.378 | 0.306 | 61.7 |
| ff | met3_l2400_w3 | clkbuf_4 → a21oi_2 B1 | rise | 0.000 | 0.001 | 0.060 | 0.039 | 82.9 |
| ff | met3_l2400_w3 | clkbuf_4 → a21oi_2 B1 | fall | 0.000 | 0.001 | 0.075 | 0.050 | 67.1 |
| ff | met3_l3200_w0p5 | clkbuf_4 → a21oi_2 B1 | rise | 0.001 | 0.002 | 0.445 | 0.297 | 83.3 |
| ff | met3_l3200_w0p5 | clkbuf_4 → a21oi_2 B1 | fall | 0.002 | 0.002 | 0.550 | 0.408 | 67.9 |
| ff | met3_l3200_w3 | clkbuf_4 → a21oi_2 B1 | rise | 0.000 | 0.001 | 0.083 | 0.052 | 86.6 |
| ff | met3_l3200_w3 | clkbuf_4 → a21oi_2 B1 | fall | 0.000 | 0.001 | 0.108 | 0.067 | 72.7 |
| ff | met3_l4000_w0p5 | clkbuf_4 → a21oi_2 B1 | rise | 0.001 | 0.002 | 0.567 | 0.374 | 86.2 |
| ff | met3_l4000_w0p5 | clkbuf_4 → a21oi_2 B1 | fall | 0.002 | 0.002 | 0.727 | 0.517 | 72.4 |
| ff | met3_l4000_w3 | clkbuf_4 → a21oi_2 B1 | rise | 0.000 | 0.001 | 0.105 | 0.066 | 89.0 |
| ff | met3_l4000_w3 | clkbuf_4 → a21oi_2 B1 | fall | 0.000 | 0.001 | 0.143 | 0.084 | 76.7 |
| ff | met3_l803_w0p5 | clkbuf_4 → mux2_1 A0 | rise | 0.001 | 0.001 | 0.077 | 0.074 | 58.0 |
| ff | met3_l803_w0p5 | clkbuf_4 → mux2_1 A0 | fall | 0.001 | 0.001 | 0.076 | 0.075 | 40.7 |
| ff | met3_l803_w3 | clkbuf_4 → mux2_1 A0 | rise | 0.000 | 0.000 | 0.015 | 0.013 | 64.4 |
| ff | met3_l803_w3 | clkbuf_4 → mux2_1 A0 | fall | 0.000 | 0.000 | 0.016 | 0.015 | 46.0 |
| ff | met3_l1000_w0p5 | clkbuf_4 → mux2_1 A0 | rise | 0.001 | 0.002 | 0.103 | 0.092 | 63.0 |
| ff | met3_l1000_w0p5 | clkbuf_4 → mux2_1 A0 | fall | 0.002 | 0.002 | 0.106 | 0.101 | 44.9 |
| ff | met3_l1000_w3 | clkbuf_4 → mux2_1 A0 | rise | 0.000 | 0.001 | 0.020 | 0.016 | 69.0 |
| ff | met3_l1000_w3 | clkbuf_4 → mux2_1 A0 | fall | 0.000 | 0.001 | 0.022 | 0.018 | 50.4 |
| ff | met3_l1600_w0p5 | clkbuf_4 → mux2_1 A0 | rise | 0.003 | 0.003 | 0.187 | 0.146 | 72.9 |
| ff | met3_l1600_w0p5 | clkbuf_4 → mux2_1 A0 | fall | 0.003 | 0.003 | 0.210 | 0.177 | 54.6 |
| ff | met3_l1600_w3 | clkbuf_4 → mux2_1 A0 | rise | 0.000 | 0.001 | 0.036 | 0.026 | 77.9 |
| ff | met3_l1600_w3 | clkbuf_4 → mux2_1 A0 | fall | 0.001 | 0.001 | 0.043 | 0.031 | 60.2 |
| ff | met3_l2400_w0p5 | clkbuf_4 → mux2_1 A0 | rise | 0.002 | 0.002 | 0.306 | 0.220 | 80.1 |
| ff | met3_l2400_w0p5 | clkbuf_4 → mux2_1 A0 | fall | 0.003 | 0.002 | 0.370 | 0.282 | 63.3 |
| ff | met3_l2400_w3 | clkbuf_4 → mux2_1 A0 | rise | 0.000 | 0.001 | 0.058 | 0.039 | 84.0 |
| ff | met3_l2400_w3 | clkbuf_4 → mux2_1 A0 | fall | 0.000 | 0.001 | 0.074 | 0.048 | 68.5 |
| ff | met3_l3200_w0p5 | clkbuf_4 → mux2_1 A0 | rise | 0.001 | 0.002 | 0.428 | 0.296 | 84.3 |
| ff | met3_l3200_w0p5 | clkbuf_4 → mux2_1 A0 | fall | 0.002 | 0.002 | 0.541 | 0.391 | 69.2 |
| ff | met3_l3200_w3 | clkbuf_4 → mux2_1 A0 | rise | 0.000 | 0.001 | 0.080 | 0.052 | 87.4 |
| ff | met3_l3200_w3 | clkbuf_4 → mux2_1 A0 | fall | 0.000 | 0.001 | 0.107 | 0.066 | 73.9 |
| ff | met3_l4000_w0p5 | clkbuf_4 → mux2_1 A0 | rise | 0.001 | 0.002 | 0.550 | 0.372 | 87.1 |
| ff | met3_l4000_w0p5 | clkbuf_4 → mux2_1 A0 | fall | 0.002 | 0.002 | 0.718 | 0.504 | 73.6 |
| ff | met3_l4000_w3 | clkbuf_4 → mux2_1 A0 | rise | 0.000 | 0.001 | 0.103 | 0.065 | 89.7 |
| ff | met3_l4000_w3 | clkbuf_4 → mux2_1 A0 | fall | 0.000 | 0.001 | 0.142 | 0.083 | 77.7 |
| ff | met3_l803_w0p5 | clkbuf_4 → mux2_1 A1 | rise | 0.001 | 0.001 | 0.078 | 0.075 | 57.8 |
| ff | met3_l803_w0p5 | clkbuf_4 → mux2_1 A1 | fall | 0.001 | 0.001 | 0.076 | 0.075 | 40.4 |
| ff | met3_l803_w3 | clkbuf_4 → mux2_1 A1 | rise | 0.000 | 0.000 | 0.015 | 0.013 | 64.2 |
| ff | met3_l803_w3 | clkbuf_4 → mux2_1 A1 | fall | 0.000 | 0.000 | 0.016 | 0.014 | 45.8 |
| ff | met3_l1000_w0p5 | clkbuf_4 → mux2_1 A1 | rise | 0.001 | 0.002 | 0.103 | 0.094 | 62.8 |
| ff | met3_l1000_w0p5 | clkbuf_4 → mux2_1 A1 | fall | 0.002 | 0.002 | 0.106 | 0.100 | 44.7 |
| ff | met3_l1000_w3 | clkbuf_4 → mux2_1 A1 | rise | 0.000 | 0.001 | 0.020 | 0.016 | 68.9 |
| ff | met3_l1000_w3 | clkbuf_4 → mux2_1 A1 | fall | 0.000 | 0.001 | 0.022 | 0.018 | 50.2 |
| ff | met3_l1600_w0p5 | clkbuf_4 → mux2_1 A1 | rise | 0.002 | 0.003 | 0.188 | 0.147 | 72.8 |
| ff | met3_l1600_w0p5 | clkbuf_4 → mux2_1 A1 | fall | 0.003 | 0.003 | 0.211 | 0.178 | 54.4 |
| ff | met3_l1600_w3 | clkbuf_4 → mux2_1 A1 | rise | 0.000 | 0.001 | 0.036 | 0.026 | 77.7 |
| ff | met3_l1600_w3 | clkbuf_4 → mux2_1 A1 | fall | 0.001 | 0.001 | 0.043 | 0.031 | 60.0 |
| ff | met3_l2400_w0p5 | clkbuf_4 → mux2_1 A1 | rise | 0.002 | 0.002 | 0.307 | 0.221 | 80.0 |
| ff | met3_l2400_w0p5 | clkbuf_4 → mux2_1 A1 | fall | 0.003 | 0.002 | 0.371 | 0.283 | 63.1 |
| ff | met3_l2400_w3 | clkbuf_4 → mux2_1 A1 | rise | 0.000 | 0.001 | 0.058 | 0.039 | 83.9 |
| ff | met3_l2400_w3 | clkbuf_4 → mux2_1 A1 | fall | 0.000 | 0.001 | 0.074 | 0.049 | 68.3 |
| ff | met3_l3200_w0p5 | clkbuf_4 → mux2_1 A1 | rise | 0.001 | 0.002 | 0.429 | 0.296 | 84.2 |
| ff | met3_l3200_w0p5 | clkbuf_4 → mux2_1 A1 | fall | 0.002 | 0.002 | 0.542 | 0.393 | 69.1 |
| ff | met3_l3200_w3 | clkbuf_4 → mux2_1 A1 | rise | 0.000 | 0.001 | 0.081 | 0.052 | 87.4 |
| ff | met3_l3200_w3 | clkbuf_4 → mux2_1 A1 | fall | 0.000 | 0.001 | 0.107 | 0.066 | 73.8 |
| ff | met3_l4000_w0p5 | clkbuf_4 → mux2_1 A1 | rise | 0.001 | 0.002 | 0.551 | 0.372 | 87.0 |
| ff | met3_l4000_w0p5 | clkbuf_4 → mux2_1 A1 | fall | 0.002 | 0.002 | 0.719 | 0.506 | 73.5 |
| ff | met3_l4000_w3 | clkbuf_4 → mux2_1 A1 | rise | 0.000 | 0.001 | 0.103 | 0.065 | 89.6 |
| ff | met3_l4000_w3 | clkbuf_4 → mux2_1 A1 | fall | 0.000 | 0.001 | 0.142 | 0.083 | 77.6 |
| ff | met3_l803_w0p5 | clkbuf_4 → mux2_1 S | rise | 0.001 | 0.001 | 0.081 | 0.078 | 56.6 |
| ff | met3_l803_w0p5 | clkbuf_4 → mux2_1 S | fall | 0.001 | 0.001 | 0.079 | 0.082 | 39.0 |
| ff | met3_l803_w3 | clkbuf_4 → mux2_1 S | rise | 0.000 | 0.000 | 0.016 | 0.013 | 63.0 |
| ff | met3_l803_w3 | clkbuf_4 → mux2_1 S | fall | 0.000 | 0.000 | 0.016 | 0.015 | 44.4 |
| ff | met3_l1000_w0p5 | clkbuf_4 → mux2_1 S | rise | 0.001 | 0.002 | 0.108 | 0.094 | 61.7 |
| ff | met3_l1000_w0p5 | clkbuf_4 → mux2_1 S | fall | 0.001 | 0.002 | 0.109 | 0.107 | 43.3 |
| ff | met3_l1000_w3 | clkbuf_4 → mux2_1 S | rise | 0.000 | 0.001 | 0.021 | 0.017 | 67.8 |
| ff | met3_l1000_w3 | clkbuf_4 → mux2_1 S | fall | 0.000 | 0.001 | 0.022 | 0.019 | 48.9 |
| ff | met3_l1600_w0p5 | clkbuf_4 → mux2_1 S | rise | 0.002 | 0.003 | 0.194 | 0.148 | 71.8 |
| ff | met3_l1600_w0p5 | clkbuf_4 → mux2_1 S | fall | 0.003 | 0.003 | 0.215 | 0.186 | 53.2 |
| ff | met3_l1600_w3 | clkbuf_4 → mux2_1 S | rise | 0.000 | 0.001 | 0.037 | 0.026 | 76.9 |
| ff | met3_l1600_w3 | clkbuf_4 → mux2_1 S | fall | 0.001 | 0.001 | 0.043 | 0.033 | 58.9 |
| ff | met3_l2400_w0p5 | clkbuf_4 → mux2_1 S | rise | 0.002 | 0.002 | 0.315 | 0.223 | 79.2 |
| ff | met3_l2400_w0p5 | clkbuf_4 → mux2_1 S | fall | 0.003 | 0.002 | 0.375 | 0.294 | 62.1 |
| ff | met3_l2400_w3 | clkbuf_4 → mux2_1 S | rise | 0.000 | 0.001 | 0.059 | 0.039 | 83.2 |
| ff | met3_l2400_w3 | clkbuf_4 → mux2_1 S | fall | 0.000 | 0.001 | 0.075 | 0.050 | 67.4 |
| ff | met3_l3200_w0p5 | clkbuf_4 → mux2_1 S | rise | 0.001 | 0.002 | 0.438 | 0.298 | 83.6 |
| ff | met3_l3200_w0p5 | clkbuf_4 → mux2_1 S | fall | 0.002 | 0.002 | 0.547 | 0.407 | 68.2 |
| ff | met3_l3200_w3 | clkbuf_4 → mux2_1 S | rise | 0.000 | 0.001 | 0.082 | 0.052 | 86.9 |
| ff | met3_l3200_w3 | clkbuf_4 → mux2_1 S | fall | 0.000 | 0.001 | 0.108 | 0.068 | 73.0 |
| ff | met3_l4000_w0p5 | clkbuf_4 → mux2_1 S | rise | 0.001 | 0.002 | 0.561 | 0.375 | 86.5 |
| ff | met3_l4000_w0p5 | clkbuf_4 → mux2_1 S | fall | 0.002 | 0.002 | 0.724 | 0.523 | 72.7 |
| ff | met3_l4000_w3 | clkbuf_4 → mux2_1 S | rise | 0.000 | 0.001 | 0.105 | 0.066 | 89.2 |
| ff | met3_l4000_w3 | clkbuf_4 → mux2_1 S | fall | 0.000 | 0.001 | 0.143 | 0.085 | 77.0 |
| ff | met3_l803_w0p5 | clkbuf_4 → gpiov2 OUT | rise | 0.001 | 0.001 | 0.091 | 0.091 | 52.0 |
| ff | met3_l803_w0p5 | clkbuf_4 → gpiov2 OUT | fall | 0.001 | 0.001 | 0.090 | 0.096 | 35.0 |
| ff | met3_l803_w3 | clkbuf_4 → gpiov2 OUT | rise | 0.000 | 0.000 | 0.017 | 0.016 | 58.8 |
| ff | met3_l803_w3 | clkbuf_4 → gpiov2 OUT | fall | 0.000 | 0.000 | 0.018 | 0.017 | 40.6 |
| ff | met3_l1000_w0p5 | clkbuf_4 → gpiov2 OUT | rise | 0.001 | 0.002 | 0.119 | 0.118 | 57.3 |
| ff | met3_l1000_w0p5 | clkbuf_4 → gpiov2 OUT | fall | 0.001 | 0.002 | 0.121 | 0.123 | 39.5 |
| ff | met3_l1000_w3 | clkbuf_4 → gpiov2 OUT | rise | 0.000 | 0.000 | 0.022 | 0.018 | 63.9 |
| ff | met3_l1000_w3 | clkbuf_4 → gpiov2 OUT | fall | 0.000 | 0.000 | 0.024 | 0.021 | 45.3 |
| ff | met3_l1600_w0p5 | clkbuf_4 → gpiov2 OUT | rise | 0.002 | 0.002 | 0.207 | 0.155 | 68.2 |
| ff | met3_l1600_w0p5 | clkbuf_4 → gpiov2 OUT | fall | 0.003 | 0.003 | 0.231 | 0.203 | 49.8 |
| ff | met3_l1600_w3 | clkbuf_4 → gpiov2 OUT | rise | 0.000 | 0.001 | 0.039 | 0.027 | 73.7 |
| ff | met3_l1600_w3 | clkbuf_4 → gpiov2 OUT | fall | 0.001 | 0.001 | 0.046 | 0.035 | 55.8 |
| ff | met3_l2400_w0p5 | clkbuf_4 → gpiov2 OUT | rise | 0.001 | 0.002 | 0.329 | 0.229 | 76.3 |
| ff | met3_l2400_w0p5 | clkbuf_4 → gpiov2 OUT | fall | 0.003 | 0.002 | 0.394 | 0.314 | 59.2 |
| ff | met3_l2400_w3 | clkbuf_4 → gpiov2 OUT | rise | 0.000 | 0.001 | 0.061 | 0.040 | 80.7 |
| ff | met3_l2400_w3 | clkbuf_4 → gpiov2 OUT | fall | 0.000 | 0.001 | 0.078 | 0.053 | 64.8 |
| ff | met3_l3200_w0p5 | clkbuf_4 → gpiov2 OUT | rise | 0.001 | 0.002 | 0.451 | 0.303 | 81.1 |
| ff | met3_l3200_w0p5 | clkbuf_4 → gpiov2 OUT | fall | 0.002 | 0.002 | 0.567 | 0.425 | 65.7 |
| ff | met3_l3200_w3 | clkbuf_4 → gpiov2 OUT | rise | 0.000 | 0.001 | 0.083 | 0.053 | 84.8 |
| ff | met3_l3200_w3 | clkbuf_4 → gpiov2 OUT | fall | 0.000 | 0.001 | 0.111 | 0.071 | 70.8 |
| ff | met3_l4000_w0p5 | clkbuf_4 → gpiov2 OUT | rise | 0.001 | 0.001 | 0.573 | 0.380 | 84.4 |
| ff | met3_l4000_w0p5 | clkbuf_4 → gpiov2 OUT | fall | 0.002 | 0.002 | 0.745 | 0.546 | 70.5 |
| ff | met3_l4000_w3 | clkbuf_4 → gpiov2 OUT | rise | 0.000 | 0.001 | 0.106 | 0.066 | 87.5 |
| ff | met3_l4000_w3 | clkbuf_4 → gpiov2 OUT | fall | 0.000 | 0.001 | 0.146 | 0.088 | 75.0 |
| ff | met3_l803_w0p5 | dlygate4sd3_1 → a21oi_2 A1 | rise | 0.000 | 0.001 | 0.018 | 0.019 | 50.3 |
| ff | met3_l803_w0p5 | dlygate4sd3_1 → a21oi_2 A1 | fall | 0.000 | 0.001 | 0.024 | 0.030 | 30.1 |
| ff | met3_l803_w3 | dlygate4sd3_1 → a21oi_2 A1 | rise | 0.000 | 0.000 | 0.004 | 0.003 | 57.3 |
| ff | met3_l803_w3 | dlygate4sd3_1 → a21oi_2 A1 | fall | 0.000 | 0.000 | 0.005 | 0.005 | 35.3 |
| ff | met3_l1000_w0p5 | dlygate4sd3_1 → a21oi_2 A1 | rise | 0.000 | 0.001 | 0.025 | 0.023 | 55.7 |
| ff | met3_l1000_w0p5 | dlygate4sd3_1 → a21oi_2 A1 | fall | 0.000 | 0.001 | 0.034 | 0.038 | 34.1 |
| ff | met3_l1000_w3 | dlygate4sd3_1 → a21oi_2 A1 | rise | 0.000 | 0.000 | 0.005 | 0.004 | 62.5 |
| ff | met3_l1000_w3 | dlygate4sd3_1 → a21oi_2 A1 | fall | 0.000 | 0.000 | 0.007 | 0.007 | 39.7 |
| ff | met3_l1600_w0p5 | dlygate4sd3_1 → a21oi_2 A1 | rise | 0.000 | 0.001 | 0.045 | 0.037 | 66.7 |
| ff | met3_l1600_w0p5 | dlygate4sd3_1 → a21oi_2 A1 | fall | 0.001 | 0.002 | 0.070 | 0.064 | 43.7 |
| ff | met3_l1600_w3 | dlygate4sd3_1 → a21oi_2 A1 | rise | 0.000 | 0.000 | 0.009 | 0.007 | 72.6 |
| ff | met3_l1600_w3 | dlygate4sd3_1 → a21oi_2 A1 | fall | 0.000 | 0.001 | 0.014 | 0.011 | 49.9 |
| ff | met3_l2400_w0p5 | dlygate4sd3_1 → a21oi_2 A1 | rise | 0.000 | 0.001 | 0.075 | 0.056 | 75.0 |
| ff | met3_l2400_w0p5 | dlygate4sd3_1 → a21oi_2 A1 | fall | 0.001 | 0.001 | 0.128 | 0.099 | 52.9 |
| ff | met3_l2400_w3 | dlygate4sd3_1 → a21oi_2 A1 | rise | 0.000 | 0.000 | 0.014 | 0.010 | 79.9 |
| ff | met3_l2400_w3 | dlygate4sd3_1 → a21oi_2 A1 | fall | 0.000 | 0.000 | 0.026 | 0.017 | 59.2 |
| ff | met3_l3200_w0p5 | dlygate4sd3_1 → a21oi_2 A1 | rise | 0.000 | 0.001 | 0.106 | 0.075 | 80.0 |
| ff | met3_l3200_w0p5 | dlygate4sd3_1 → a21oi_2 A1 | fall | 0.001 | 0.001 | 0.192 | 0.133 | 59.5 |
| ff | met3_l3200_w3 | dlygate4sd3_1 → a21oi_2 A1 | rise | 0.000 | 0.000 | 0.020 | 0.013 | 84.1 |
| ff | met3_l3200_w3 | dlygate4sd3_1 → a21oi_2 A1 | fall | 0.000 | 0.000 | 0.038 | 0.023 | 65.5 |
| ff | met3_l4000_w0p5 | dlygate4sd3_1 → a21oi_2 A1 | rise | 0.000 | 0.001 | 0.138 | 0.094 | 83.4 |
| ff | met3_l4000_w0p5 | dlygate4sd3_1 → a21oi_2 A1 | fall | 0.000 | 0.001 | 0.260 | 0.168 | 64.6 |
| ff | met3_l4000_w3 | dlygate4sd3_1 → a21oi_2 A1 | rise | 0.000 | 0.000 | 0.026 | 0.017 | 86.9 |
| ff | met3_l4000_w3 | dlygate4sd3_1 → a21oi_2 A1 | fall | 0.000 | 0.000 | 0.051 | 0.029 | 70.2 |
| ff | met3_l803_w0p5 | dlygate4sd3_1 → a21oi_2 A2 | rise | 0.000 | 0.001 | 0.019 | 0.019 | 50.2 |
| ff | met3_l803_w0p5 | dlygate4sd3_1 → a21oi_2 A2 | fall | 0.000 | 0.001 | 0.025 | 0.034 | 29.9 |
| ff | met3_l803_w3 | dlygate4sd3_1 → a21oi_2 A2 | rise | 0.000 | 0.000 | 0.004 | 0.003 | 57.2 |
| ff | met3_l803_w3 | dlygate4sd3_1 → a21oi_2 A2 | fall | 0.000 | 0.000 | 0.005 | 0.006 | 35.1 |
| ff | met3_l1000_w0p5 | dlygate4sd3_1 → a21oi_2 A2 | rise | 0.000 | 0.001 | 0.026 | 0.024 | 55.6 |
| ff | met3_l1000_w0p5 | dlygate4sd3_1 → a21oi_2 A2 | fall | 0.000 | 0.001 | 0.035 | 0.044 | 33.9 |
| ff | met3_l1000_w3 | dlygate4sd3_1 → a21oi_2 A2 | rise | 0.000 | 0.000 | 0.005 | 0.004 | 62.4 |
| ff | met3_l1000_w3 | dlygate4sd3_1 → a21oi_2 A2 | fall | 0.000 | 0.000 | 0.007 | 0.007 | 39.5 |
| ff | met3_l1600_w0p5 | dlygate4sd3_1 → a21oi_2 A2 | rise | 0.000 | 0.001 | 0.048 | 0.037 | 66.6 |
| ff | met3_l1600_w0p5 | dlygate4sd3_1 → a21oi_2 A2 | fall | 0.001 | 0.002 | 0.071 | 0.071 | 43.6 |
| ff | met3_l1600_w3 | dlygate4sd3_1 → a21oi_2 A2 | rise | 0.000 | 0.000 | 0.009 | 0.007 | 72.6 |
| ff | met3_l1600_w3 | dlygate4sd3_1 → a21oi_2 A2 | fall | 0.000 | 0.001 | 0.015 | 0.012 | 49.8 |
| ff | met3_l2400_w0p5 | dlygate4sd3_1 → a21oi_2 A2 | rise | 0.000 | 0.001 | 0.079 | 0.056 | 74.9 |
| ff | met3_l2400_w0p5 | dlygate4sd3_1 → a21oi_2 A2 | fall | 0.001 | 0.001 | 0.129 | 0.104 | 52.8 |
| ff | met3_l2400_w3 | dlygate4sd3_1 → a21oi_2 A2 | rise | 0.000 | 0.000 | 0.015 | 0.010 | 79.8 |
| ff | met3_l2400_w3 | dlygate4sd3_1 → a21oi_2 A2 | fall | 0.000 | 0.000 | 0.026 | 0.018 | 59.0 |
| ff | met3_l3200_w0p5 | dlygate4sd3_1 → a21oi_2 A2 | rise | 0.000 | 0.001 | 0.110 | 0.075 | 79.9 |
| ff | met3_l3200_w0p5 | dlygate4sd3_1 → a21oi_2 A2 | fall | 0.001 | 0.001 | 0.193 | 0.136 | 59.4 |
| ff | met3_l3200_w3 | dlygate4sd3_1 → a21oi_2 A2 | rise | 0.000 | 0.000 | 0.020 | 0.013 | 84.0 |
| ff | met3_l3200_w3 | dlygate4sd3_1 → a21oi_2 A2 | fall | 0.000 | 0.000 | 0.038 | 0.023 | 65.4 |
| ff | met3_l4000_w0p5 | dlygate4sd3_1 → a21oi_2 A2 | rise | 0.000 | 0.001 | 0.139 | 0.093 | 83.3 |
| ff | met3_l4000_w0p5 | dlygate4sd3_1 → a21oi_2 A2 | fall | 0.000 | 0.001 | 0.261 | 0.170 | 64.5 |
| ff | met3_l4000_w3 | dlygate4sd3_1 → a21oi_2 A2 | rise | 0.000 | 0.000 | 0.026 | 0.016 | 86.8 |
| ff | met3_l4000_w3 | dlygate4sd3_1 → a21oi_2 A2 | fall | 0.000 | 0.000 | 0.051 | 0.029 | 70.1 |
| ff | met3_l803_w0p5 | dlygate4sd3_1 → a21oi_2 B1 | rise | 0.000 | 0.001 | 0.020 | 0.019 | 50.5 |
| ff | met3_l803_w0p5 | dlygate4sd3_1 → a21oi_2 B1 | fall | 0.000 | 0.001 | 0.024 | 0.037 | 30.1 |
| ff | met3_l803_w3 | dlygate4sd3_1 → a21oi_2 B1 | rise | 0.000 | 0.000 | 0.004 | 0.003 | 57.4 |
| ff | met3_l803_w3 | dlygate4sd3_1 → a21oi_2 B1 | fall | 0.000 | 0.000 | 0.005 | 0.006 | 35.3 |
| ff | met3_l1000_w0p5 | dlygate4sd3_1 → a21oi_2 B1 | rise | 0.000 | 0.001 | 0.027 | 0.023 | 55.9 |
| ff | met3_l1000_w0p5 | dlygate4sd3_1 → a21oi_2 B1 | fall | 0.000 | 0.001 | 0.034 | 0.044 | 34.1 |
| ff | met3_l1000_w3 | dlygate4sd3_1 → a21oi_2 B1 | rise | 0.000 | 0.000 | 0.005 | 0.004 | 62.6 |
| ff | met3_l1000_w3 | dlygate4sd3_1 → a21oi_2 B1 | fall | 0.000 | 0.000 | 0.007 | 0.007 | 39.7 |
| ff | met3_l1600_w0p5 | dlygate4sd3_1 → a21oi_2 B1 | rise | 0.000 | 0.001 | 0.046 | 0.037 | 66.8 |
| ff | met3_l1600_w0p5 | dlygate4sd3_1 → a21oi_2 B1 | fall | 0.001 | 0.001 | 0.070 | 0.067 | 43.7 |
| ff | met3_l1600_w3 | dlygate4sd3_1 → a21oi_2 B1 | rise | 0.000 | 0.000 | 0.009 | 0.007 | 72.7 |
| ff | met3_l1600_w3 | dlygate4sd3_1 → a21oi_2 B1 | fall | 0.000 | 0.001 | 0.014 | 0.012 | 49.9 |
| ff | met3_l2400_w0p5 | dlygate4sd3_1 → a21oi_2 B1 | rise | 0.000 | 0.001 | 0.076 | 0.056 | 75.0 |
| ff | met3_l2400_w0p5 | dlygate4sd3_1 → a21oi_2 B1 | fall | 0.001 | 0.001 | 0.128 | 0.100 | 52.9 |
| ff | met3_l2400_w3 | dlygate4sd3_1 → a21oi_2 B1 | rise | 0.000 | 0.000 | 0.014 | 0.010 | 79.9 |
| ff | met3_l2400_w3 | dlygate4sd3_1 → a21oi_2 B1 | fall | 0.000 | 0.000 | 0.026 | 0.017 | 59.2 |
| ff | met3_l3200_w0p5 | dlygate4sd3_1 → a21oi_2 B1 | rise | 0.000 | 0.001 | 0.106 | 0.074 | 80.0 |
| ff | met3_l3200_w0p5 | dlygate4sd3_1 → a21oi_2 B1 | fall | 0.001 | 0.001 | 0.192 | 0.134 | 59.5 |
| ff | met3_l3200_w3 | dlygate4sd3_1 → a21oi_2 B1 | rise | 0.000 | 0.000 | 0.020 | 0.013 | 84.1 |
| ff | met3_l3200_w3 | dlygate4sd3_1 → a21oi_2 B1 | fall | 0.000 | 0.000 | 0.038 | 0.023 | 65.5 |
| ff | met3_l4000_w0p5 | dlygate4sd3_1 → a21oi_2 B1 | rise | 0.000 | 0.001 | 0.138 | 0.093 | 83.3 |
| ff | met3_l4000_w0p5 | dlygate4sd3_1 → a21oi_2 B1 | fall | 0.000 | 0.001 | 0.260 | 0.169 | 64.6 |
| ff | met3_l4000_w3 | dlygate4sd3_1 → a21oi_2 B1 | rise | 0.000 | 0.000 | 0.026 | 0.016 | 86.8 |
| ff | met3_l4000_w3 | dlygate4sd3_1 → a21oi_2 B1 | fall | 0.000 | 0.000 | 0.051 | 0.029 | 70.2 |
| ff | met3_l803_w0p5 | dlygate4sd3_1 → mux2_1 A0 | rise | 0.000 | 0.001 | 0.017 | 0.018 | 51.8 |
| ff | met3_l803_w0p5 | dlygate4sd3_1 → mux2_1 A0 | fall | 0.000 | 0.001 | 0.023 | 0.028 | 31.9 |
| ff | met3_l803_w3 | dlygate4sd3_1 → mux2_1 A0 | rise | 0.000 | 0.000 | 0.003 | 0.003 | 58.7 |
| ff | met3_l803_w3 | dlygate4sd3_1 → mux2_1 A0 | fall | 0.000 | 0.000 | 0.005 | 0.005 | 37.0 |
| ff | met3_l1000_w0p5 | dlygate4sd3_1 → mux2_1 A0 | rise | 0.000 | 0.001 | 0.024 | 0.023 | 57.1 |
| ff | met3_l1000_w0p5 | dlygate4sd3_1 → mux2_1 A0 | fall | 0.000 | 0.001 | 0.033 | 0.037 | 35.8 |
| ff | met3_l1000_w3 | dlygate4sd3_1 → mux2_1 A0 | rise | 0.000 | 0.000 | 0.005 | 0.004 | 63.9 |
| ff | met3_l1000_w3 | dlygate4sd3_1 → mux2_1 A0 | fall | 0.000 | 0.000 | 0.007 | 0.007 | 41.3 |
| ff | met3_l1600_w0p5 | dlygate4sd3_1 → mux2_1 A0 | rise | 0.000 | 0.001 | 0.045 | 0.037 | 68.0 |
| ff | met3_l1600_w0p5 | dlygate4sd3_1 → mux2_1 A0 | fall | 0.001 | 0.002 | 0.068 | 0.063 | 45.3 |
| ff | met3_l1600_w3 | dlygate4sd3_1 → mux2_1 A0 | rise | 0.000 | 0.000 | 0.009 | 0.007 | 73.8 |
| ff | met3_l1600_w3 | dlygate4sd3_1 → mux2_1 A0 | fall | 0.000 | 0.001 | 0.014 | 0.011 | 51.4 |
| ff | met3_l2400_w0p5 | dlygate4sd3_1 → mux2_1 A0 | rise | 0.000 | 0.001 | 0.075 | 0.055 | 76.1 |
| ff | met3_l2400_w0p5 | dlygate4sd3_1 → mux2_1 A0 | fall | 0.001 | 0.001 | 0.125 | 0.097 | 54.3 |
| ff | met3_l2400_w3 | dlygate4sd3_1 → mux2_1 A0 | rise | 0.000 | 0.000 | 0.014 | 0.010 | 80.8 |
| ff | met3_l2400_w3 | dlygate4sd3_1 → mux2_1 A0 | fall | 0.000 | 0.000 | 0.025 | 0.017 | 60.4 |
| ff | met3_l3200_w0p5 | dlygate4sd3_1 → mux2_1 A0 | rise | 0.000 | 0.001 | 0.106 | 0.074 | 80.9 |
| ff | met3_l3200_w0p5 | dlygate4sd3_1 → mux2_1 A0 | fall | 0.001 | 0.001 | 0.189 | 0.132 | 60.8 |
| ff | met3_l3200_w3 | dlygate4sd3_1 → mux2_1 A0 | rise | 0.000 | 0.000 | 0.020 | 0.013 | 84.8 |
| ff | met3_l3200_w3 | dlygate4sd3_1 → mux2_1 A0 | fall | 0.000 | 0.000 | 0.038 | 0.023 | 66.6 |
| ff | met3_l4000_w0p5 | dlygate4sd3_1 → mux2_1 A0 | rise | 0.000 | 0.001 | 0.137 | 0.093 | 84.1 |
| ff | met3_l4000_w0p5 | dlygate4sd3_1 → mux2_1 A0 | fall | 0.000 | 0.001 | 0.256 | 0.167 | 65.7 |
| ff | met3_l4000_w3 | dlygate4sd3_1 → mux2_1 A0 | rise | 0.000 | 0.000 | 0.025 | 0.016 | 87.5 |
| ff | met3_l4000_w3 | dlygate4sd3_1 → mux2_1 A0 | fall | 0.000 | 0.000 | 0.051 | 0.029 | 71.1 |
| ff | met3_l803_w0p5 | dlygate4sd3_1 → mux2_1 A1 | rise | 0.000 | 0.001 | 0.018 | 0.018 | 51.7 |
| ff | met3_l803_w0p5 | dlygate4sd3_1 → mux2_1 A1 | fall | 0.000 | 0.001 | 0.023 | 0.029 | 31.7 |
| ff | met3_l803_w3 | dlygate4sd3_1 → mux2_1 A1 | rise | 0.000 | 0.000 | 0.004 | 0.003 | 58.6 |
| ff | met3_l803_w3 | dlygate4sd3_1 → mux2_1 A1 | fall | 0.000 | 0.000 | 0.005 | 0.005 | 36.8 |
| ff | met3_l1000_w0p5 | dlygate4sd3_1 → mux2_1 A1 | rise | 0.000 | 0.001 | 0.024 | 0.023 | 57.0 |
| ff | met3_l1000_w0p5 | dlygate4sd3_1 → mux2_1 A1 | fall | 0.000 | 0.001 | 0.033 | 0.037 | 35.6 |
| ff | met3_l1000_w3 | dlygate4sd3_1 → mux2_1 A1 | rise | 0.000 | 0.000 | 0.005 | 0.004 | 63.8 |
| ff | met3_l1000_w3 | dlygate4sd3_1 → mux2_1 A1 | fall | 0.000 | 0.000 | 0.007 | 0.007 | 41.1 |
| ff | met3_l1600_w0p5 | dlygate4sd3_1 → mux2_1 A1 | rise | 0.000 | 0.001 | 0.045 | 0.037 | 67.9 |
| ff | met3_l1600_w0p5 | dlygate4sd3_1 → mux2_1 A1 | fall | 0.001 | 0.002 | 0.068 | 0.063 | 45.1 |
| ff | met3_l1600_w3 | dlygate4sd3_1 → mux2_1 A1 | rise | 0.000 | 0.000 | 0.009 | 0.007 | 73.7 |
| ff | met3_l1600_w3 | dlygate4sd3_1 → mux2_1 A1 | fall | 0.000 | 0.001 | 0.014 | 0.011 | 51.2 |
| ff | met3_l2400_w0p5 | dlygate4sd3_1 → mux2_1 A1 | rise | 0.000 | 0.001 | 0.075 | 0.056 | 76.0 |
| ff | met3_l2400_w0p5 | dlygate4sd3_1 → mux2_1 A1 | fall | 0.001 | 0.001 | 0.125 | 0.098 | 54.1 |
| ff | met3_l2400_w3 | dlygate4sd3_1 → mux2_1 A1 | rise | 0.000 | 0.000 | 0.014 | 0.010 | 80.7 |
| ff | met3_l2400_w3 | dlygate4sd3_1 → mux2_1 A1 | fall | 0.000 | 0.000 | 0.025 | 0.017 | 60.2 |
| ff | met3_l3200_w0p5 | dlygate4sd3_1 → mux2_1 A1 | rise | 0.000 | 0.001 | 0.106 | 0.074 | 80.8 |
| ff | met3_l3200_w0p5 | dlygate4sd3_1 → mux2_1 A1 | fall | 0.001 | 0.001 | 0.189 | 0.133 | 60.6 |
| ff | met3_l3200_w3 | dlygate4sd3_1 → mux2_1 A1 | rise | 0.000 | 0.000 | 0.020 | 0.013 | 84.8 |
| ff | met3_l3200_w3 | dlygate4sd3_1 → mux2_1 A1 | fall | 0.000 | 0.000 | 0.038 | 0.023 | 66.5 |
| ff | met3_l4000_w0p5 | dlygate4sd3_1 → mux2_1 A1 | rise | 0.000 | 0.001 | 0.138 | 0.093 | 84.1 |
| ff | met3_l4000_w0p5 | dlygate4sd3_1 → mux2_1 A1 | fall | 0.000 | 0.001 | 0.257 | 0.169 | 65.5 |
| ff | met3_l4000_w3 | dlygate4sd3_1 → mux2_1 A1 | rise | 0.000 | 0.000 | 0.026 | 0.016 | 87.4 |
| ff | met3_l4000_w3 | dlygate4sd3_1 → mux2_1 A1 | fall | 0.000 | 0.000 | 0.051 | 0.029 | 71.0 |
| ff | met3_l803_w0p5 | dlygate4sd3_1 → mux2_1 S | rise | 0.000 | 0.001 | 0.019 | 0.019 | 50.9 |
| ff | met3_l803_w0p5 | dlygate4sd3_1 → mux2_1 S | fall | 0.000 | 0.001 | 0.024 | 0.033 | 30.5 |
| ff | met3_l803_w3 | dlygate4sd3_1 → mux2_1 S | rise | 0.000 | 0.000 | 0.004 | 0.003 | 57.9 |
| ff | met3_l803_w3 | dlygate4sd3_1 → mux2_1 S | fall | 0.000 | 0.000 | 0.005 | 0.006 | 35.7 |
| ff | met3_l1000_w0p5 | dlygate4sd3_1 → mux2_1 S | rise | 0.000 | 0.001 | 0.026 | 0.024 | 56.3 |
| ff | met3_l1000_w0p5 | dlygate4sd3_1 → mux2_1 S | fall | 0.000 | 0.001 | 0.034 | 0.042 | 34.5 |
| ff | met3_l1000_w3 | dlygate4sd3_1 → mux2_1 S | rise | 0.000 | 0.000 | 0.005 | 0.004 | 63.1 |
| ff | met3_l1000_w3 | dlygate4sd3_1 → mux2_1 S | fall | 0.000 | 0.000 | 0.007 | 0.008 | 40.0 |
| ff | met3_l1600_w0p5 | dlygate4sd3_1 → mux2_1 S | rise | 0.000 | 0.001 | 0.048 | 0.038 | 67.3 |
| ff | met3_l1600_w0p5 | dlygate4sd3_1 → mux2_1 S | fall | 0.001 | 0.002 | 0.070 | 0.069 | 44.1 |
| ff | met3_l1600_w3 | dlygate4sd3_1 → mux2_1 S | rise | 0.000 | 0.000 | 0.009 | 0.007 | 73.1 |
| ff | met3_l1600_w3 | dlygate4sd3_1 → mux2_1 S | fall | 0.000 | 0.001 | 0.014 | 0.012 | 50.3 |
| ff | met3_l2400_w0p5 | dlygate4sd3_1 → mux2_1 S | rise | 0.000 | 0.001 | 0.079 | 0.056 | 75.5 |
| ff | met3_l2400_w0p5 | dlygate4sd3_1 → mux2_1 S | fall | 0.001 | 0.001 | 0.127 | 0.103 | 53.2 |
| ff | met3_l2400_w3 | dlygate4sd3_1 → mux2_1 S | rise | 0.000 | 0.000 | 0.015 | 0.010 | 80.3 |
| ff | met3_l2400_w3 | dlygate4sd3_1 → mux2_1 S | fall | 0.000 | 0.000 | 0.026 | 0.018 | 59.4 |
| ff | met3_l3200_w0p5 | dlygate4sd3_1 → mux2_1 S | rise | 0.000 | 0.001 | 0.109 | 0.075 | 80.4 |
| ff | met3_l3200_w0p5 | dlygate4sd3_1 → mux2_1 S | fall | 0.001 | 0.001 | 0.191 | 0.136 | 59.8 |
| ff | met3_l3200_w3 | dlygate4sd3_1 → mux2_1 S | rise | 0.000 | 0.000 | 0.020 | 0.013 | 84.4 |
| ff | met3_l3200_w3 | dlygate4sd3_1 → mux2_1 S | fall | 0.000 | 0.000 | 0.038 | 0.024 | 65.8 |
| ff | met3_l4000_w0p5 | dlygate4sd3_1 → mux2_1 S | rise | 0.000 | 0.001 | 0.139 | 0.093 | 83.7 |
| ff | met3_l4000_w0p5 | dlygate4sd3_1 → mux2_1 S | fall | 0.000 | 0.001 | 0.259 | 0.172 | 64.8 |
| ff | met3_l4000_w3 | dlygate4sd3_1 → mux2_1 S | rise | 0.000 | 0.000 | 0.026 | 0.016 | 87.1 |
| ff | met3_l4000_w3 | dlygate4sd3_1 → mux2_1 S | fall | 0.000 | 0.000 | 0.051 | 0.029 | 70.4 |
| ff | met3_l803_w0p5 | dlygate4sd3_1 → gpiov2 OUT | rise | 0.000 | 0.001 | 0.021 | 0.021 | 47.7 |
| ff | met3_l803_w0p5 | dlygate4sd3_1 → gpiov2 OUT | fall | 0.000 | 0.001 | 0.027 | 0.038 | 27.6 |
| ff | met3_l803_w3 | dlygate4sd3_1 → gpiov2 OUT | rise | 0.000 | 0.000 | 0.004 | 0.004 | 54.8 |
| ff | met3_l803_w3 | dlygate4sd3_1 → gpiov2 OUT | fall | 0.000 | 0.000 | 0.006 | 0.007 | 32.8 |
| ff | met3_l1000_w0p5 | dlygate4sd3_1 → gpiov2 OUT | rise | 0.000 | 0.001 | 0.028 | 0.025 | 53.1 |
| ff | met3_l1000_w0p5 | dlygate4sd3_1 → gpiov2 OUT | fall | 0.000 | 0.001 | 0.038 | 0.047 | 31.6 |
| ff | met3_l1000_w3 | dlygate4sd3_1 → gpiov2 OUT | rise | 0.000 | 0.000 | 0.005 | 0.004 | 60.0 |
| ff | met3_l1000_w3 | dlygate4sd3_1 → gpiov2 OUT | fall | 0.000 | 0.000 | 0.008 | 0.008 | 37.3 |
| ff | met3_l1600_w0p5 | dlygate4sd3_1 → gpiov2 OUT | rise | 0.000 | 0.001 | 0.050 | 0.039 | 64.4 |
| ff | met3_l1600_w0p5 | dlygate4sd3_1 → gpiov2 OUT | fall | 0.001 | 0.001 | 0.075 | 0.075 | 41.5 |
| ff | met3_l1600_w3 | dlygate4sd3_1 → gpiov2 OUT | rise | 0.000 | 0.000 | 0.009 | 0.007 | 70.5 |
| ff | met3_l1600_w3 | dlygate4sd3_1 → gpiov2 OUT | fall | 0.000 | 0.001 | 0.015 | 0.013 | 47.8 |
| ff | met3_l2400_w0p5 | dlygate4sd3_1 → gpiov2 OUT | rise | 0.000 | 0.001 | 0.081 | 0.057 | 73.0 |
| ff | met3_l2400_w0p5 | dlygate4sd3_1 → gpiov2 OUT | fall | 0.001 | 0.001 | 0.134 | 0.110 | 50.9 |
| ff | met3_l2400_w3 | dlygate4sd3_1 → gpiov2 OUT | rise | 0.000 | 0.000 | 0.015 | 0.010 | 78.2 |
| ff | met3_l2400_w3 | dlygate4sd3_1 → gpiov2 OUT | fall | 0.000 | 0.000 | 0.027 | 0.019 | 57.3 |
| ff | met3_l3200_w0p5 | dlygate4sd3_1 → gpiov2 OUT | rise | 0.000 | 0.001 | 0.113 | 0.076 | 78.3 |
| ff | met3_l3200_w0p5 | dlygate4sd3_1 → gpiov2 OUT | fall | 0.001 | 0.001 | 0.199 | 0.146 | 57.7 |
| ff | met3_l3200_w3 | dlygate4sd3_1 → gpiov2 OUT | rise | 0.000 | 0.000 | 0.021 | 0.013 | 82.7 |
| ff | met3_l3200_w3 | dlygate4sd3_1 → gpiov2 OUT | fall | 0.000 | 0.000 | 0.039 | 0.026 | 63.9 |
| ff | met3_l4000_w0p5 | dlygate4sd3_1 → gpiov2 OUT | rise | 0.000 | 0.001 | 0.145 | 0.094 | 81.9 |
| ff | met3_l4000_w0p5 | dlygate4sd3_1 → gpiov2 OUT | fall | 0.000 | 0.001 | 0.267 | 0.189 | 62.9 |
| ff | met3_l4000_w3 | dlygate4sd3_1 → gpiov2 OUT | rise | 0.000 | 0.000 | 0.027 | 0.017 | 85.6 |
| ff | met3_l4000_w3 | dlygate4sd3_1 → gpiov2 OUT | fall | 0.000 | 0.000 | 0.052 | 0.032 | 68.7 |
| ff | met3_l803_w0p5 | gpiov2 → a21oi_2 A1 | rise | 0.000 | 0.004 | 0.027 | 0.276 | 8.0 |
| ff | met3_l803_w0p5 | gpiov2 → a21oi_2 A1 | fall | 0.000 | 0.001 | 0.023 | 0.084 | 8.9 |
| ff | met3_l803_w3 | gpiov2 → a21oi_2 A1 | rise | 0.000 | 0.001 | 0.006 | 0.051 | 9.9 |
| ff | met3_l803_w3 | gpiov2 → a21oi_2 A1 | fall | 0.000 | 0.000 | 0.005 | 0.015 | 10.6 |
| ff | met3_l1000_w0p5 | gpiov2 → a21oi_2 A1 | rise | 0.001 | 0.005 | 0.039 | 0.355 | 9.6 |
| ff | met3_l1000_w0p5 | gpiov2 → a21oi_2 A1 | fall | 0.001 | 0.002 | 0.033 | 0.107 | 10.3 |
| ff | met3_l1000_w3 | gpiov2 → a21oi_2 A1 | rise | 0.000 | 0.001 | 0.009 | 0.061 | 11.8 |
| ff | met3_l1000_w3 | gpiov2 → a21oi_2 A1 | fall | 0.000 | 0.000 | 0.007 | 0.019 | 12.2 |
| ff | met3_l1600_w0p5 | gpiov2 → a21oi_2 A1 | rise | 0.002 | 0.007 | 0.089 | 0.522 | 13.9 |
| ff | met3_l1600_w0p5 | gpiov2 → a21oi_2 A1 | fall | 0.001 | 0.003 | 0.072 | 0.241 | 13.9 |
| ff | met3_l1600_w3 | gpiov2 → a21oi_2 A1 | rise | 0.000 | 0.002 | 0.019 | 0.087 | 16.9 |
| ff | met3_l1600_w3 | gpiov2 → a21oi_2 A1 | fall | 0.000 | 0.001 | 0.016 | 0.042 | 16.2 |
| ff | met3_l2400_w0p5 | gpiov2 → a21oi_2 A1 | rise | 0.002 | 0.005 | 0.184 | 0.782 | 19.1 |
| ff | met3_l2400_w0p5 | gpiov2 → a21oi_2 A1 | fall | 0.001 | 0.002 | 0.145 | 0.448 | 17.9 |
| ff | met3_l2400_w3 | gpiov2 → a21oi_2 A1 | rise | 0.000 | 0.001 | 0.040 | 0.136 | 22.8 |
| ff | met3_l2400_w3 | gpiov2 → a21oi_2 A1 | fall | 0.000 | 0.001 | 0.032 | 0.077 | 20.5 |
| ff | met3_l3200_w0p5 | gpiov2 → a21oi_2 A1 | rise | 0.002 | 0.004 | 0.306 | 1.053 | 23.9 |
| ff | met3_l3200_w0p5 | gpiov2 → a21oi_2 A1 | fall | 0.001 | 0.002 | 0.240 | 0.721 | 21.3 |
| ff | met3_l3200_w3 | gpiov2 → a21oi_2 A1 | rise | 0.000 | 0.001 | 0.066 | 0.180 | 28.0 |
| ff | met3_l3200_w3 | gpiov2 → a21oi_2 A1 | fall | 0.000 | 0.001 | 0.054 | 0.107 | 24.1 |
| ff | met3_l4000_w0p5 | gpiov2 → a21oi_2 A1 | rise | 0.001 | 0.003 | 0.452 | 1.331 | 28.2 |
| ff | met3_l4000_w0p5 | gpiov2 → a21oi_2 A1 | fall | 0.001 | 0.001 | 0.356 | 1.048 | 24.4 |
| ff | met3_l4000_w3 | gpiov2 → a21oi_2 A1 | rise | 0.000 | 0.001 | 0.097 | 0.226 | 32.5 |
| ff | met3_l4000_w3 | gpiov2 → a21oi_2 A1 | fall | 0.000 | 0.001 | 0.080 | 0.148 | 27.2 |
| ff | met3_l803_w0p5 | gpiov2 → a21oi_2 A2 | rise | 0.000 | 0.003 | 0.027 | 0.262 | 8.0 |
| ff | met3_l803_w0p5 | gpiov2 → a21oi_2 A2 | fall | 0.000 | 0.001 | 0.023 | 0.093 | 8.8 |
| ff | met3_l803_w3 | gpiov2 → a21oi_2 A2 | rise | 0.000 | 0.001 | 0.006 | 0.049 | 9.9 |
| ff | met3_l803_w3 | gpiov2 → a21oi_2 A2 | fall | 0.000 | 0.000 | 0.005 | 0.015 | 10.6 |
| ff | met3_l1000_w0p5 | gpiov2 → a21oi_2 A2 | rise | 0.001 | 0.004 | 0.040 | 0.339 | 9.5 |
| ff | met3_l1000_w0p5 | gpiov2 → a21oi_2 A2 | fall | 0.001 | 0.002 | 0.033 | 0.107 | 10.2 |
| ff | met3_l1000_w3 | gpiov2 → a21oi_2 A2 | rise | 0.000 | 0.001 | 0.009 | 0.061 | 11.7 |
| ff | met3_l1000_w3 | gpiov2 → a21oi_2 A2 | fall | 0.000 | 0.001 | 0.007 | 0.019 | 12.1 |
| ff | met3_l1600_w0p5 | gpiov2 → a21oi_2 A2 | rise | 0.002 | 0.007 | 0.090 | 0.522 | 13.9 |
| ff | met3_l1600_w0p5 | gpiov2 → a21oi_2 A2 | fall | 0.001 | 0.003 | 0.072 | 0.244 | 13.9 |
| ff | met3_l1600_w3 | gpiov2 → a21oi_2 A2 | rise | 0.000 | 0.002 | 0.020 | 0.087 | 16.9 |
| ff | met3_l1600_w3 | gpiov2 → a21oi_2 A2 | fall | 0.000 | 0.001 | 0.016 | 0.042 | 16.1 |
| ff | met3_l2400_w0p5 | gpiov2 → a21oi_2 A2 | rise | 0.002 | 0.005 | 0.185 | 0.783 | 19.1 |
| ff | met3_l2400_w0p5 | gpiov2 → a21oi_2 A2 | fall | 0.001 | 0.002 | 0.145 | 0.446 | 17.8 |
| ff | met3_l2400_w3 | gpiov2 → a21oi_2 A2 | rise | 0.000 | 0.001 | 0.040 | 0.136 | 22.8 |
| ff | met3_l2400_w3 | gpiov2 → a21oi_2 A2 | fall | 0.000 | 0.001 | 0.032 | 0.076 | 20.4 |
| ff | met3_l3200_w0p5 | gpiov2 → a21oi_2 A2 | rise | 0.001 | 0.004 | 0.308 | 1.054 | 23.9 |
| ff | met3_l3200_w0p5 | gpiov2 → a21oi_2 A2 | fall | 0.001 | 0.002 | 0.241 | 0.715 | 21.3 |
| ff | met3_l3200_w3 | gpiov2 → a21oi_2 A2 | rise | 0.000 | 0.001 | 0.066 | 0.181 | 28.0 |
| ff | met3_l3200_w3 | gpiov2 → a21oi_2 A2 | fall | 0.000 | 0.001 | 0.054 | 0.106 | 24.0 |
| ff | met3_l4000_w0p5 | gpiov2 → a21oi_2 A2 | rise | 0.001 | 0.003 | 0.455 | 1.333 | 28.2 |
| ff | met3_l4000_w0p5 | gpiov2 → a21oi_2 A2 | fall | 0.001 | 0.001 | 0.356 | 1.038 | 24.4 |
| ff | met3_l4000_w3 | gpiov2 → a21oi_2 A2 | rise | 0.000 | 0.001 | 0.097 | 0.227 | 32.5 |
| ff | met3_l4000_w3 | gpiov2 → a21oi_2 A2 | fall | 0.000 | 0.001 | 0.080 | 0.147 | 27.2 |
| ff | met3_l803_w0p5 | gpiov2 → a21oi_2 B1 | rise | 0.000 | 0.003 | 0.028 | 0.247 | 8.1 |
| ff | met3_l803_w0p5 | gpiov2 → a21oi_2 B1 | fall | 0.000 | 0.001 | 0.023 | 0.091 | 8.9 |
| ff | met3_l803_w3 | gpiov2 → a21oi_2 B1 | rise | 0.000 | 0.001 | 0.006 | 0.045 | 10.0 |
| ff | met3_l803_w3 | gpiov2 → a21oi_2 B1 | fall | 0.000 | 0.000 | 0.005 | 0.016 | 10.6 |
| ff | met3_l1000_w0p5 | gpiov2 → a21oi_2 B1 | rise | 0.001 | 0.004 | 0.040 | 0.315 | 9.6 |
| ff | met3_l1000_w0p5 | gpiov2 → a21oi_2 B1 | fall | 0.001 | 0.002 | 0.033 | 0.111 | 10.3 |
| ff | met3_l1000_w3 | gpiov2 → a21oi_2 B1 | rise | 0.000 | 0.001 | 0.009 | 0.058 | 11.8 |
| ff | met3_l1000_w3 | gpiov2 → a21oi_2 B1 | fall | 0.000 | 0.001 | 0.007 | 0.020 | 12.2 |
| ff | met3_l1600_w0p5 | gpiov2 → a21oi_2 B1 | rise | 0.002 | 0.007 | 0.091 | 0.509 | 14.0 |
| ff | met3_l1600_w0p5 | gpiov2 → a21oi_2 B1 | fall | 0.001 | 0.003 | 0.072 | 0.250 | 13.9 |
| ff | met3_l1600_w3 | gpiov2 → a21oi_2 B1 | rise | 0.000 | 0.002 | 0.020 | 0.086 | 17.0 |
| ff | met3_l1600_w3 | gpiov2 → a21oi_2 B1 | fall | 0.000 | 0.001 | 0.016 | 0.043 | 16.2 |
| ff | met3_l2400_w0p5 | gpiov2 → a21oi_2 B1 | rise | 0.002 | 0.005 | 0.187 | 0.776 | 19.2 |
| ff | met3_l2400_w0p5 | gpiov2 → a21oi_2 B1 | fall | 0.001 | 0.002 | 0.145 | 0.459 | 17.9 |
| ff | met3_l2400_w3 | gpiov2 → a21oi_2 B1 | rise | 0.000 | 0.001 | 0.041 | 0.136 | 22.9 |
| ff | met3_l2400_w3 | gpiov2 → a21oi_2 B1 | fall | 0.000 | 0.001 | 0.032 | 0.078 | 20.5 |
| ff | met3_l3200_w0p5 | gpiov2 → a21oi_2 B1 | rise | 0.001 | 0.004 | 0.311 | 1.049 | 24.0 |
| ff | met3_l3200_w0p5 | gpiov2 → a21oi_2 B1 | fall | 0.001 | 0.002 | 0.240 | 0.734 | 21.3 |
| ff | met3_l3200_w3 | gpiov2 → a21oi_2 B1 | rise | 0.000 | 0.001 | 0.067 | 0.180 | 28.0 |
| ff | met3_l3200_w3 | gpiov2 → a21oi_2 B1 | fall | 0.000 | 0.001 | 0.054 | 0.109 | 24.1 |
| ff | met3_l4000_w0p5 | gpiov2 → a21oi_2 B1 | rise | 0.001 | 0.003 | 0.459 | 1.328 | 28.3 |
| ff | met3_l4000_w0p5 | gpiov2 → a21oi_2 B1 | fall | 0.001 | 0.002 | 0.356 | 1.066 | 24.4 |
| ff | met3_l4000_w3 | gpiov2 → a21oi_2 B1 | rise | 0.000 | 0.001 | 0.098 | 0.226 | 32.6 |
| ff | met3_l4000_w3 | gpiov2 → a21oi_2 B1 | fall | 0.000 | 0.001 | 0.080 | 0.151 | 27.2 |
| ff | met3_l803_w0p5 | gpiov2 → mux2_1 A0 | rise | 0.000 | 0.004 | 0.025 | 0.219 | 8.3 |
| ff | met3_l803_w0p5 | gpiov2 → mux2_1 A0 | fall | 0.000 | 0.001 | 0.021 | 0.061 | 9.2 |
| ff | met3_l803_w3 | gpiov2 → mux2_1 A0 | rise | 0.000 | 0.001 | 0.005 | 0.041 | 10.2 |
| ff | met3_l803_w3 | gpiov2 → mux2_1 A0 | fall | 0.000 | 0.000 | 0.005 | 0.016 | 11.0 |
| ff | met3_l1000_w0p5 | gpiov2 → mux2_1 A0 | rise | 0.001 | 0.005 | 0.037 | 0.287 | 9.8 |
| ff | met3_l1000_w0p5 | gpiov2 → mux2_1 A0 | fall | 0.001 | 0.001 | 0.031 | 0.105 | 10.7 |
| ff | met3_l1000_w3 | gpiov2 → mux2_1 A0 | rise | 0.000 | 0.001 | 0.008 | 0.054 | 12.0 |
| ff | met3_l1000_w3 | gpiov2 → mux2_1 A0 | fall | 0.000 | 0.000 | 0.007 | 0.020 | 12.6 |
| ff | met3_l1600_w0p5 | gpiov2 → mux2_1 A0 | rise | 0.002 | 0.007 | 0.086 | 0.501 | 14.2 |
| ff | met3_l1600_w0p5 | gpiov2 → mux2_1 A0 | fall | 0.001 | 0.003 | 0.069 | 0.208 | 14.3 |
| ff | met3_l1600_w3 | gpiov2 → mux2_1 A0 | rise | 0.000 | 0.002 | 0.019 | 0.092 | 17.2 |
| ff | met3_l1600_w3 | gpiov2 → mux2_1 A0 | fall | 0.000 | 0.001 | 0.015 | 0.043 | 16.6 |
| ff | met3_l2400_w0p5 | gpiov2 → mux2_1 A0 | rise | 0.002 | 0.005 | 0.178 | 0.778 | 19.4 |
| ff | met3_l2400_w0p5 | gpiov2 → mux2_1 A0 | fall | 0.001 | 0.002 | 0.141 | 0.428 | 18.3 |
| ff | met3_l2400_w3 | gpiov2 → mux2_1 A0 | rise | 0.000 | 0.001 | 0.039 | 0.133 | 23.1 |
| ff | met3_l2400_w3 | gpiov2 → mux2_1 A0 | fall | 0.000 | 0.001 | 0.032 | 0.074 | 20.9 |
| ff | met3_l3200_w0p5 | gpiov2 → mux2_1 A0 | rise | 0.002 | 0.004 | 0.299 | 1.053 | 24.1 |
| ff | met3_l3200_w0p5 | gpiov2 → mux2_1 A0 | fall | 0.001 | 0.002 | 0.236 | 0.693 | 21.7 |
| ff | met3_l3200_w3 | gpiov2 → mux2_1 A0 | rise | 0.000 | 0.001 | 0.065 | 0.182 | 28.2 |
| ff | met3_l3200_w3 | gpiov2 → mux2_1 A0 | fall | 0.000 | 0.001 | 0.053 | 0.107 | 24.5 |
| ff | met3_l4000_w0p5 | gpiov2 → mux2_1 A0 | rise | 0.001 | 0.003 | 0.444 | 1.329 | 28.5 |
| ff | met3_l4000_w0p5 | gpiov2 → mux2_1 A0 | fall | 0.001 | 0.002 | 0.350 | 0.997 | 24.8 |
| ff | met3_l4000_w3 | gpiov2 → mux2_1 A0 | rise | 0.000 | 0.001 | 0.095 | 0.226 | 32.7 |
| ff | met3_l4000_w3 | gpiov2 → mux2_1 A0 | fall | 0.000 | 0.001 | 0.079 | 0.143 | 27.6 |
| ff | met3_l803_w0p5 | gpiov2 → mux2_1 A1 | rise | 0.000 | 0.004 | 0.025 | 0.219 | 8.2 |
| ff | met3_l803_w0p5 | gpiov2 → mux2_1 A1 | fall | 0.000 | 0.001 | 0.021 | 0.061 | 9.2 |
| ff | met3_l803_w3 | gpiov2 → mux2_1 A1 | rise | 0.000 | 0.001 | 0.006 | 0.042 | 10.1 |
| ff | met3_l803_w3 | gpiov2 → mux2_1 A1 | fall | 0.000 | 0.000 | 0.005 | 0.016 | 11.0 |
| ff | met3_l1000_w0p5 | gpiov2 → mux2_1 A1 | rise | 0.001 | 0.005 | 0.037 | 0.287 | 9.8 |
| ff | met3_l1000_w0p5 | gpiov2 → mux2_1 A1 | fall | 0.001 | 0.001 | 0.031 | 0.105 | 10.6 |
| ff | met3_l1000_w3 | gpiov2 → mux2_1 A1 | rise | 0.000 | 0.001 | 0.008 | 0.054 | 12.0 |
| ff | met3_l1000_w3 | gpiov2 → mux2_1 A1 | fall | 0.000 | 0.000 | 0.007 | 0.020 | 12.6 |
| ff | met3_l1600_w0p5 | gpiov2 → mux2_1 A1 | rise | 0.002 | 0.007 | 0.086 | 0.507 | 14.1 |
| ff | met3_l1600_w0p5 | gpiov2 → mux2_1 A1 | fall | 0.001 | 0.002 | 0.069 | 0.210 | 14.3 |
| ff | met3_l1600_w3 | gpiov2 → mux2_1 A1 | rise | 0.000 | 0.002 | 0.019 | 0.092 | 17.1 |
| ff | met3_l1600_w3 | gpiov2 → mux2_1 A1 | fall | 0.000 | 0.001 | 0.015 | 0.043 | 16.6 |
| ff | met3_l2400_w0p5 | gpiov2 → mux2_1 A1 | rise | 0.002 | 0.005 | 0.178 | 0.785 | 19.4 |
| ff | met3_l2400_w0p5 | gpiov2 → mux2_1 A1 | fall | 0.001 | 0.002 | 0.142 | 0.431 | 18.2 |
| ff | met3_l2400_w3 | gpiov2 → mux2_1 A1 | rise | 0.000 | 0.001 | 0.039 | 0.135 | 23.1 |
| ff | met3_l2400_w3 | gpiov2 → mux2_1 A1 | fall | 0.000 | 0.001 | 0.032 | 0.075 | 20.8 |
| ff | met3_l3200_w0p5 | gpiov2 → mux2_1 A1 | rise | 0.002 | 0.004 | 0.299 | 1.061 | 24.1 |
| ff | met3_l3200_w0p5 | gpiov2 → mux2_1 A1 | fall | 0.001 | 0.002 | 0.236 | 0.695 | 21.7 |
| ff | met3_l3200_w3 | gpiov2 → mux2_1 A1 | rise | 0.000 | 0.001 | 0.065 | 0.182 | 28.2 |
| ff | met3_l3200_w3 | gpiov2 → mux2_1 A1 | fall | 0.000 | 0.001 | 0.053 | 0.107 | 24.4 |
| ff | met3_l4000_w0p5 | gpiov2 → mux2_1 A1 | rise | 0.001 | 0.003 | 0.445 | 1.334 | 28.4 |
| ff | met3_l4000_w0p5 | gpiov2 → mux2_1 A1 | fall | 0.001 | 0.002 | 0.351 | 0.999 | 24.7 |
| ff | met3_l4000_w3 | gpiov2 → mux2_1 A1 | rise | 0.000 | 0.001 | 0.095 | 0.227 | 32.7 |
| ff | met3_l4000_w3 | gpiov2 → mux2_1 A1 | fall | 0.000 | 0.001 | 0.079 | 0.143 | 27.6 |
| ff | met3_l803_w0p5 | gpiov2 → mux2_1 S | rise | 0.000 | 0.004 | 0.026 | 0.283 | 8.1 |
| ff | met3_l803_w0p5 | gpiov2 → mux2_1 S | fall | 0.000 | 0.001 | 0.022 | 0.063 | 8.9 |
| ff | met3_l803_w3 | gpiov2 → mux2_1 S | rise | 0.000 | 0.001 | 0.006 | 0.051 | 10.0 |
| ff | met3_l803_w3 | gpiov2 → mux2_1 S | fall | 0.000 | 0.000 | 0.005 | 0.015 | 10.7 |
| ff | met3_l1000_w0p5 | gpiov2 → mux2_1 S | rise | 0.001 | 0.004 | 0.039 | 0.352 | 9.6 |
| ff | met3_l1000_w0p5 | gpiov2 → mux2_1 S | fall | 0.001 | 0.002 | 0.032 | 0.108 | 10.4 |
| ff | met3_l1000_w3 | gpiov2 → mux2_1 S | rise | 0.000 | 0.001 | 0.009 | 0.055 | 11.8 |
| ff | met3_l1000_w3 | gpiov2 → mux2_1 S | fall | 0.000 | 0.000 | 0.007 | 0.020 | 12.3 |
| ff | met3_l1600_w0p5 | gpiov2 → mux2_1 S | rise | 0.002 | 0.007 | 0.088 | 0.528 | 14.0 |
| ff | met3_l1600_w0p5 | gpiov2 → mux2_1 S | fall | 0.001 | 0.003 | 0.071 | 0.232 | 14.0 |
| ff | met3_l1600_w3 | gpiov2 → mux2_1 S | rise | 0.000 | 0.002 | 0.019 | 0.090 | 17.0 |
| ff | met3_l1600_w3 | gpiov2 → mux2_1 S | fall | 0.000 | 0.001 | 0.016 | 0.042 | 16.3 |
| ff | met3_l2400_w0p5 | gpiov2 → mux2_1 S | rise | 0.002 | 0.005 | 0.182 | 0.798 | 19.2 |
| ff | met3_l2400_w0p5 | gpiov2 → mux2_1 S | fall | 0.001 | 0.002 | 0.144 | 0.441 | 18.0 |
| ff | met3_l2400_w3 | gpiov2 → mux2_1 S | rise | 0.000 | 0.001 | 0.040 | 0.139 | 22.9 |
| ff | met3_l2400_w3 | gpiov2 → mux2_1 S | fall | 0.000 | 0.001 | 0.032 | 0.077 | 20.6 |
| ff | met3_l3200_w0p5 | gpiov2 → mux2_1 S | rise | 0.002 | 0.004 | 0.305 | 1.066 | 24.0 |
| ff | met3_l3200_w0p5 | gpiov2 → mux2_1 S | fall | 0.001 | 0.002 | 0.239 | 0.709 | 21.4 |
| ff | met3_l3200_w3 | gpiov2 → mux2_1 S | rise | 0.000 | 0.001 | 0.066 | 0.182 | 28.1 |
| ff | met3_l3200_w3 | gpiov2 → mux2_1 S | fall | 0.000 | 0.001 | 0.053 | 0.106 | 24.1 |
| ff | met3_l4000_w0p5 | gpiov2 → mux2_1 S | rise | 0.001 | 0.003 | 0.451 | 1.341 | 28.3 |
| ff | met3_l4000_w0p5 | gpiov2 → mux2_1 S | fall | 0.001 | 0.001 | 0.354 | 1.024 | 24.5 |
| ff | met3_l4000_w3 | gpiov2 → mux2_1 S | rise | 0.000 | 0.001 | 0.097 | 0.227 | 32.6 |
| ff | met3_l4000_w3 | gpiov2 → mux2_1 S | fall | 0.000 | 0.001 | 0.079 | 0.145 | 27.3 |
| ff | met3_l803_w0p5 | gpiov2 → gpiov2 OUT | rise | 0.000 | 0.003 | 0.031 | 0.275 | 7.6 |
| ff | met3_l803_w0p5 | gpiov2 → gpiov2 OUT | fall | 0.000 | 0.001 | 0.025 | 0.104 | 8.2 |
| ff | met3_l803_w3 | gpiov2 → gpiov2 OUT | rise | 0.000 | 0.001 | 0.007 | 0.050 | 9.5 |
| ff | met3_l803_w3 | gpiov2 → gpiov2 OUT | fall | 0.000 | 0.000 | 0.005 | 0.017 | 9.9 |
| ff | met3_l1000_w0p5 | gpiov2 → gpiov2 OUT | rise | 0.001 | 0.004 | 0.045 | 0.343 | 9.1 |
| ff | met3_l1000_w0p5 | gpiov2 → gpiov2 OUT | fall | 0.000 | 0.002 | 0.036 | 0.120 | 9.6 |
| ff | met3_l1000_w3 | gpiov2 → gpiov2 OUT | rise | 0.000 | 0.001 | 0.009 | 0.063 | 11.3 |
| ff | met3_l1000_w3 | gpiov2 → gpiov2 OUT | fall | 0.000 | 0.000 | 0.008 | 0.024 | 11.5 |
| ff | met3_l1600_w0p5 | gpiov2 → gpiov2 OUT | rise | 0.002 | 0.006 | 0.098 | 0.554 | 13.5 |
| ff | met3_l1600_w0p5 | gpiov2 → gpiov2 OUT | fall | 0.001 | 0.003 | 0.077 | 0.254 | 13.2 |
| ff | met3_l1600_w3 | gpiov2 → gpiov2 OUT | rise | 0.000 | 0.002 | 0.021 | 0.096 | 16.4 |
| ff | met3_l1600_w3 | gpiov2 → gpiov2 OUT | fall | 0.000 | 0.001 | 0.017 | 0.046 | 15.5 |
| ff | met3_l2400_w0p5 | gpiov2 → gpiov2 OUT | rise | 0.002 | 0.005 | 0.196 | 0.828 | 18.7 |
| ff | met3_l2400_w0p5 | gpiov2 → gpiov2 OUT | fall | 0.001 | 0.002 | 0.153 | 0.481 | 17.2 |
| ff | met3_l2400_w3 | gpiov2 → gpiov2 OUT | rise | 0.000 | 0.001 | 0.042 | 0.148 | 22.4 |
| ff | met3_l2400_w3 | gpiov2 → gpiov2 OUT | fall | 0.000 | 0.001 | 0.034 | 0.081 | 19.7 |
| ff | met3_l3200_w0p5 | gpiov2 → gpiov2 OUT | rise | 0.001 | 0.004 | 0.322 | 1.156 | 23.5 |
| ff | met3_l3200_w0p5 | gpiov2 → gpiov2 OUT | fall | 0.001 | 0.002 | 0.250 | 0.754 | 20.6 |
| ff | met3_l3200_w3 | gpiov2 → gpiov2 OUT | rise | 0.000 | 0.001 | 0.069 | 0.190 | 27.5 |
| ff | met3_l3200_w3 | gpiov2 → gpiov2 OUT | fall | 0.000 | 0.001 | 0.056 | 0.114 | 23.3 |
| ff | met3_l4000_w0p5 | gpiov2 → gpiov2 OUT | rise | 0.001 | 0.003 | 0.472 | 1.396 | 27.9 |
| ff | met3_l4000_w0p5 | gpiov2 → gpiov2 OUT | fall | 0.001 | 0.001 | 0.368 | 1.076 | 23.7 |
| ff | met3_l4000_w3 | gpiov2 → gpiov2 OUT | rise | 0.000 | 0.001 | 0.100 | 0.231 | 32.1 |
| ff | met3_l4000_w3 | gpiov2 → gpiov2 OUT | fall | 0.000 | 0.001 | 0.082 | 0.152 | 26.5 |

The chained two-Π stayed within 0.018 of the bound on all 2016 timed paths and edges (worst met3_l1600_w0p5, gpiov2 → a21oi_2 A1 rise at ss). A lumped capacitance missed on 187 of them, on met3_l2400_w0p5, met3_l3200_w0p5, met3_l4000_w0p5, and reached 2.98 of the bound (met3_l4000_w0p5, buf_8 → gpiov2 OUT fall at ss). A lumped capacitance puts the whole line on the driver's output and leaves out its resistance, so the load pin switches with the driver. An Elmore delay added to that arrival moves the delay but not the slew, so the lumped slew error above is also the slew error of a lumped capacitance with an Elmore delay. Its delay is wrong both ways at once: the driver sees less than the whole capacitance where the resistance shields the far end, and the Elmore term, the first moment of the response, is about 0.5 RC where the far end of a distributed line crosses half swing after about 0.38 RC. Both errors grow with the square of the length, so they show on the narrow long lines first. The two-Π keeps each piece's series resistance between two halves of its capacitance, so it carries the shielding and the far end's RC, and it stays inside the bound on the same paths.

On met3 a lumped capacitance missed on 187 of the 2016 paths and edges where it ran, on met3_l2400_w0p5, met3_l3200_w0p5, met3_l4000_w0p5, and reached 2.98 of the bound (met3_l4000_w0p5, buf_8 → gpiov2 OUT fall at ss).

## Misses

No held-out line misses its bound in this run. No long line misses its bound in this run.

## Path-cell library

signoff has not judged the path-cell library in this build.

## Pad library

From `python3 -m ciwirefit.padlib build` (doc/gpiov2.rst, section The pad's own Liberty); `signoff run signoff/gpiov2.toml` gave the verdict not run on this build. PAD's capacitance is the whole pad's with the output driver off; OUT's and the PAD to IN arc come from the reduced blocks. The delays are the library's at 60 ps on PAD (the bench's PAD ramp) and 40 fF on IN.

| corner | PAD rise (fF) | PAD fall (fF) | OUT (fF) | PAD to IN rise (ps) | PAD to IN fall (ps) |
|---|---|---|---|---|---|
| tt | 615.2 | 605.6 | 11.23 | 813.4 | 935.6 |
| ss | 610.5 | 596.7 | 10.91 | 1120.5 | 1301.7 |
| ff | 623.4 | 617.6 | 11.49 | 500.7 | 610.6 |

## Whole paths in OpenSTA

Each bench of `signoff run signoff/ciwirefit.toml` timed its own paths in OpenSTA after its ngspice session, on the model's SPEF with dmp_ceff_elmore and our Liberty of its corner (the path cells' and the pad's), and its whole-path rows hold that arrival within 10% of ngspice's on the bare line's dense net. A path runs from the driver's input to the load's output, except into gpiov2 OUT, where it ends at the OUT pin because the pad's Liberty has no arc from OUT. Here one OpenSTA session per corner and Liberty times every path of those benches again on the model's SPEF and on the dense net's, with dmp_ceff_elmore and arnoldi, once with our libraries and once with the kit's (its sky130_fd_sc_hd and gpiov2 Liberty of the corner, read from the kit, never copied): the two hold different timing groups for mux2_1 and a21oi_2, and OpenSTA warns when one session's corners link cells whose arcs differ. Errors are against ngspice on the dense net, in %. dmp_ceff_two_pole is not used, because OpenSTA 3.1.0 gives these nets no wire delay with it.

| corner | Liberty | SPEF | calculator | paths | median size (%) | worst (%) | worst path |
|---|---|---|---|---|---|---|---|
| tt | ours (gated) | model | dmp_ceff_elmore | 1792 | 0.42 | -4.54 | buf_8 met3_l4000_w0p5 mux2_1 A0 fall |
| tt | ours | model | arnoldi | 1792 | 0.43 | +8.53 | buf_8 met3_l4000_w0p5 a21oi_2 B1 fall |
| tt | ours | dense | dmp_ceff_elmore | 1792 | 0.42 | -4.55 | buf_8 met3_l4000_w0p5 mux2_1 A0 fall |
| tt | ours | dense | arnoldi | 1792 | 0.43 | +8.53 | buf_8 met3_l4000_w0p5 a21oi_2 B1 fall |
| tt | kit | model | dmp_ceff_elmore | 1792 | 8.49 | +84.53 | gpiov2 met3_l150_w0p5 gpiov2 OUT rise |
| tt | kit | model | arnoldi | 1792 | 8.69 | +84.53 | gpiov2 met3_l150_w0p5 gpiov2 OUT rise |
| tt | kit | dense | dmp_ceff_elmore | 1792 | 8.49 | +84.53 | gpiov2 met3_l150_w0p5 gpiov2 OUT rise |
| tt | kit | dense | arnoldi | 1792 | 8.69 | +84.53 | gpiov2 met3_l150_w0p5 gpiov2 OUT rise |
| ss | ours (gated) | model | dmp_ceff_elmore | 1792 | 0.54 | -6.34 | buf_8 met3_l4000_w0p5 mux2_1 A0 fall |
| ss | ours | model | arnoldi | 1792 | 0.54 | +9.99 | buf_8 met3_l4000_w0p5 gpiov2 OUT fall |
| ss | ours | dense | dmp_ceff_elmore | 1792 | 0.54 | -6.37 | buf_8 met3_l4000_w0p5 mux2_1 A0 fall |
| ss | ours | dense | arnoldi | 1792 | 0.55 | +9.93 | buf_8 met3_l4000_w0p5 gpiov2 OUT fall |
| ss | kit | model | dmp_ceff_elmore | 1792 | 35.01 | +127.73 | gpiov2 met3_l150_w0p5 gpiov2 OUT rise |
| ss | kit | model | arnoldi | 1792 | 35.08 | +127.74 | gpiov2 met3_l150_w0p5 gpiov2 OUT rise |
| ss | kit | dense | dmp_ceff_elmore | 1792 | 35.01 | +127.73 | gpiov2 met3_l150_w0p5 gpiov2 OUT rise |
| ss | kit | dense | arnoldi | 1792 | 35.08 | +127.74 | gpiov2 met3_l150_w0p5 gpiov2 OUT rise |
| ff | ours (gated) | model | dmp_ceff_elmore | 1792 | 0.39 | -3.47 | dlygate4sd3_1 met3_l1000_w3 a21oi_2 A1 rise |
| ff | ours | model | arnoldi | 1792 | 0.43 | +6.31 | buf_8 met3_l4000_w0p5 a21oi_2 B1 fall |
| ff | ours | dense | dmp_ceff_elmore | 1792 | 0.39 | -3.47 | dlygate4sd3_1 met3_l1000_w3 a21oi_2 A1 rise |
| ff | ours | dense | arnoldi | 1792 | 0.42 | +6.31 | buf_8 met3_l4000_w0p5 a21oi_2 B1 fall |
| ff | kit | model | dmp_ceff_elmore | 1792 | 11.15 | +102.08 | gpiov2 met3_l150_w0p5 gpiov2 OUT rise |
| ff | kit | model | arnoldi | 1792 | 11.17 | +102.09 | gpiov2 met3_l150_w0p5 gpiov2 OUT rise |
| ff | kit | dense | dmp_ceff_elmore | 1792 | 11.15 | +102.08 | gpiov2 met3_l150_w0p5 gpiov2 OUT rise |
| ff | kit | dense | arnoldi | 1792 | 11.17 | +102.09 | gpiov2 met3_l150_w0p5 gpiov2 OUT rise |

The gated figure by layer (our Liberty, the model's SPEF, dmp_ceff_elmore):

| corner | layer | paths | worst (%) | worst path |
|---|---|---|---|---|
| tt | met3 | 1792 | -4.54 | buf_8 met3_l4000_w0p5 mux2_1 A0 fall |
| ss | met3 | 1792 | -6.34 | buf_8 met3_l4000_w0p5 mux2_1 A0 fall |
| ff | met3 | 1792 | -3.47 | dlygate4sd3_1 met3_l1000_w3 a21oi_2 A1 rise |

The kit's tables were made from the same layouts with another simulator and flow, and at ss and ff ngspice with the kit's combined models runs these cells faster than those tables (the path-cell section above gives the medians); its gpiov2 Liberty times PAD to IN over every mode that its when conditions allow, since the Verilog ties none of the pad's mode pins, so the kit's rows lie later than ngspice and are shown, not gated.

At tt, buf_8 met3_l150_w0p5 a21oi_2 A1 rise timed alone arrived at 126.664474 ps, as in the corner's session, and every bench's own arrival equals the session's. Paths read in a table's last cell (off the grid in both axes, inside the last interval of the load index, four different corners): dlygate4sd3_1 met3_l1000_w0p5 a21oi_2 A1 fall; dlygate4sd3_1 met3_l1000_w0p5 a21oi_2 A1 rise; dlygate4sd3_1 met3_l1000_w3 a21oi_2 A1 fall; dlygate4sd3_1 met3_l1000_w3 a21oi_2 A1 rise; dlygate4sd3_1 met3_l1600_w0p5 a21oi_2 A1 fall; dlygate4sd3_1 met3_l1600_w0p5 a21oi_2 A1 rise; dlygate4sd3_1 met3_l1600_w3 a21oi_2 A1 fall; dlygate4sd3_1 met3_l1600_w3 a21oi_2 A1 rise; dlygate4sd3_1 met3_l2400_w0p5 a21oi_2 A1 fall; dlygate4sd3_1 met3_l2400_w0p5 a21oi_2 A1 rise; dlygate4sd3_1 met3_l2400_w3 a21oi_2 A1 fall; dlygate4sd3_1 met3_l2400_w3 a21oi_2 A1 rise; dlygate4sd3_1 met3_l3200_w0p5 a21oi_2 A1 fall; dlygate4sd3_1 met3_l3200_w0p5 a21oi_2 A1 rise; dlygate4sd3_1 met3_l3200_w3 a21oi_2 A1 fall; dlygate4sd3_1 met3_l3200_w3 a21oi_2 A1 rise; dlygate4sd3_1 met3_l4000_w0p5 a21oi_2 A1 fall; dlygate4sd3_1 met3_l4000_w0p5 a21oi_2 A1 rise; dlygate4sd3_1 met3_l4000_w3 a21oi_2 A1 fall; dlygate4sd3_1 met3_l4000_w3 a21oi_2 A1 rise; dlygate4sd3_1 met3_l803_w0p5 a21oi_2 A1 fall; dlygate4sd3_1 met3_l803_w0p5 a21oi_2 A1 rise; dlygate4sd3_1 met3_l803_w3 a21oi_2 A1 fall; dlygate4sd3_1 met3_l803_w3 a21oi_2 A1 rise.
At ss, buf_8 met3_l150_w0p5 a21oi_2 A1 rise timed alone arrived at 193.448181 ps, as in the corner's session, and every bench's own arrival equals the session's. Paths read in a table's last cell (off the grid in both axes, inside the last interval of the load index, four different corners): dlygate4sd3_1 met3_l1000_w0p5 a21oi_2 A1 fall; dlygate4sd3_1 met3_l1000_w0p5 a21oi_2 A1 rise; dlygate4sd3_1 met3_l1000_w3 a21oi_2 A1 fall; dlygate4sd3_1 met3_l1000_w3 a21oi_2 A1 rise; dlygate4sd3_1 met3_l1600_w0p5 a21oi_2 A1 fall; dlygate4sd3_1 met3_l1600_w0p5 a21oi_2 A1 rise; dlygate4sd3_1 met3_l1600_w3 a21oi_2 A1 fall; dlygate4sd3_1 met3_l1600_w3 a21oi_2 A1 rise; dlygate4sd3_1 met3_l2400_w0p5 a21oi_2 A1 fall; dlygate4sd3_1 met3_l2400_w0p5 a21oi_2 A1 rise; dlygate4sd3_1 met3_l2400_w3 a21oi_2 A1 fall; dlygate4sd3_1 met3_l2400_w3 a21oi_2 A1 rise; dlygate4sd3_1 met3_l3200_w0p5 a21oi_2 A1 fall; dlygate4sd3_1 met3_l3200_w0p5 a21oi_2 A1 rise; dlygate4sd3_1 met3_l3200_w3 a21oi_2 A1 fall; dlygate4sd3_1 met3_l3200_w3 a21oi_2 A1 rise; dlygate4sd3_1 met3_l4000_w0p5 a21oi_2 A1 fall; dlygate4sd3_1 met3_l4000_w0p5 a21oi_2 A1 rise; dlygate4sd3_1 met3_l4000_w3 a21oi_2 A1 fall; dlygate4sd3_1 met3_l4000_w3 a21oi_2 A1 rise; dlygate4sd3_1 met3_l803_w0p5 a21oi_2 A1 fall; dlygate4sd3_1 met3_l803_w0p5 a21oi_2 A1 rise; dlygate4sd3_1 met3_l803_w3 a21oi_2 A1 fall; dlygate4sd3_1 met3_l803_w3 a21oi_2 A1 rise.
At ff, buf_8 met3_l150_w0p5 a21oi_2 A1 rise timed alone arrived at 92.977921 ps, as in the corner's session, and every bench's own arrival equals the session's. Paths read in a table's last cell (off the grid in both axes, inside the last interval of the load index, four different corners): dlygate4sd3_1 met3_l1000_w0p5 a21oi_2 A1 fall; dlygate4sd3_1 met3_l1000_w0p5 a21oi_2 A1 rise; dlygate4sd3_1 met3_l1000_w3 a21oi_2 A1 fall; dlygate4sd3_1 met3_l1000_w3 a21oi_2 A1 rise; dlygate4sd3_1 met3_l1600_w0p5 a21oi_2 A1 fall; dlygate4sd3_1 met3_l1600_w0p5 a21oi_2 A1 rise; dlygate4sd3_1 met3_l1600_w3 a21oi_2 A1 fall; dlygate4sd3_1 met3_l1600_w3 a21oi_2 A1 rise; dlygate4sd3_1 met3_l2400_w0p5 a21oi_2 A1 fall; dlygate4sd3_1 met3_l2400_w0p5 a21oi_2 A1 rise; dlygate4sd3_1 met3_l2400_w3 a21oi_2 A1 fall; dlygate4sd3_1 met3_l2400_w3 a21oi_2 A1 rise; dlygate4sd3_1 met3_l3200_w0p5 a21oi_2 A1 fall; dlygate4sd3_1 met3_l3200_w0p5 a21oi_2 A1 rise; dlygate4sd3_1 met3_l3200_w3 a21oi_2 A1 fall; dlygate4sd3_1 met3_l3200_w3 a21oi_2 A1 rise; dlygate4sd3_1 met3_l4000_w0p5 a21oi_2 A1 fall; dlygate4sd3_1 met3_l4000_w0p5 a21oi_2 A1 rise; dlygate4sd3_1 met3_l4000_w3 a21oi_2 A1 fall; dlygate4sd3_1 met3_l4000_w3 a21oi_2 A1 rise; dlygate4sd3_1 met3_l803_w0p5 a21oi_2 A1 fall; dlygate4sd3_1 met3_l803_w0p5 a21oi_2 A1 rise; dlygate4sd3_1 met3_l803_w3 a21oi_2 A1 fall; dlygate4sd3_1 met3_l803_w3 a21oi_2 A1 rise.

### Table lookups

For each arc of the path-cell library in these paths (the driver's, and the load's from its pin), the interval of its delay table's slew and load index in which OpenSTA looked it up (dmp_ceff_elmore, the model's SPEF; the driver's load is its effective capacitance), with the number of paths and edges there and one of them. A load below the first point or a slew above the last is read off the table's edge. The load outputs are open except a21oi_2's on the long lines behind dlygate4sd3_1, which ends on 0.45 pF.

| corner | cell | pin | edge | slew (ns) | load (pF) | paths | last cell | one of them |
|---|---|---|---|---|---|---|---|---|
| tt | a21oi_2 | A1 | fall | 0.01-0.03 | on 0 | 2 |  | buf_8 met3_l150_w0p5 a21oi_2 A1 fall |
| tt | a21oi_2 | A1 | fall | 0.03-0.06 | on 0 | 20 |  | buf_8 met3_l150_w4 a21oi_2 A1 fall |
| tt | a21oi_2 | A1 | fall | 0.06-0.09 | on 0 | 20 |  | buf_8 met3_l300_w15 a21oi_2 A1 fall |
| tt | a21oi_2 | A1 | fall | 0.09-0.12 | on 0 | 14 |  | buf_8 met3_l600_w15 a21oi_2 A1 fall |
| tt | a21oi_2 | A1 | fall | 0.12-0.18 | on 0 | 22 |  | clkbuf_4 met3_l300_w15 a21oi_2 A1 fall |
| tt | a21oi_2 | A1 | fall | 0.18-0.25 | on 0 | 12 |  | clkbuf_4 met3_l600_w7 a21oi_2 A1 fall |
| tt | a21oi_2 | A1 | fall | 0.25-0.375 | 0.32-0.65 (last) | 1 | yes | dlygate4sd3_1 met3_l803_w0p5 a21oi_2 A1 fall |
| tt | a21oi_2 | A1 | fall | 0.25-0.375 | on 0 | 13 |  | clkbuf_4 met3_l600_w15 a21oi_2 A1 fall |
| tt | a21oi_2 | A1 | fall | 0.375-0.5 | 0.32-0.65 (last) | 2 | yes | dlygate4sd3_1 met3_l803_w3 a21oi_2 A1 fall |
| tt | a21oi_2 | A1 | fall | 0.375-0.5 | on 0 | 5 |  | dlygate4sd3_1 met3_l300_w15 a21oi_2 A1 fall |
| tt | a21oi_2 | A1 | fall | 0.5-0.75 | 0.32-0.65 (last) | 2 | yes | dlygate4sd3_1 met3_l1000_w3 a21oi_2 A1 fall |
| tt | a21oi_2 | A1 | fall | 0.5-0.75 | on 0 | 6 |  | dlygate4sd3_1 met3_l600_w15 a21oi_2 A1 fall |
| tt | a21oi_2 | A1 | fall | 0.75-1 | 0.32-0.65 (last) | 2 | yes | dlygate4sd3_1 met3_l1600_w3 a21oi_2 A1 fall |
| tt | a21oi_2 | A1 | fall | 0.75-1 | on 0 | 2 |  | dlygate4sd3_1 met3_l700_w15 a21oi_2 A1 fall |
| tt | a21oi_2 | A1 | fall | 1.25-1.5 | 0.32-0.65 (last) | 2 | yes | dlygate4sd3_1 met3_l2400_w3 a21oi_2 A1 fall |
| tt | a21oi_2 | A1 | fall | 1.5-1.75 | 0.32-0.65 (last) | 2 | yes | dlygate4sd3_1 met3_l3200_w3 a21oi_2 A1 fall |
| tt | a21oi_2 | A1 | fall | 2-2.25 | 0.32-0.65 (last) | 1 | yes | dlygate4sd3_1 met3_l4000_w3 a21oi_2 A1 fall |
| tt | a21oi_2 | A1 | rise | 0.01-0.03 | on 0 | 1 |  | gpiov2 met3_l150_w0p5 a21oi_2 A1 rise |
| tt | a21oi_2 | A1 | rise | 0.03-0.06 | on 0 | 13 |  | buf_8 met3_l150_w0p5 a21oi_2 A1 rise |
| tt | a21oi_2 | A1 | rise | 0.06-0.09 | on 0 | 15 |  | buf_8 met3_l150_w15 a21oi_2 A1 rise |
| tt | a21oi_2 | A1 | rise | 0.09-0.12 | on 0 | 11 |  | buf_8 met3_l600_w2 a21oi_2 A1 rise |
| tt | a21oi_2 | A1 | rise | 0.12-0.18 | on 0 | 16 |  | buf_8 met3_l300_w15 a21oi_2 A1 rise |
| tt | a21oi_2 | A1 | rise | 0.18-0.25 | on 0 | 13 |  | buf_8 met3_l600_w15 a21oi_2 A1 rise |
| tt | a21oi_2 | A1 | rise | 0.25-0.375 | on 0 | 16 |  | buf_8 met3_l700_w15 a21oi_2 A1 rise |
| tt | a21oi_2 | A1 | rise | 0.375-0.5 | on 0 | 8 |  | clkbuf_4 met3_l600_w15 a21oi_2 A1 rise |
| tt | a21oi_2 | A1 | rise | 0.5-0.75 | on 0 | 10 |  | clkbuf_4 met3_l700_w15 a21oi_2 A1 rise |
| tt | a21oi_2 | A1 | rise | 0.75-1 | 0.32-0.65 (last) | 2 | yes | dlygate4sd3_1 met3_l803_w0p5 a21oi_2 A1 rise |
| tt | a21oi_2 | A1 | rise | 0.75-1 | on 0 | 6 |  | dlygate4sd3_1 met3_l300_w15 a21oi_2 A1 rise |
| tt | a21oi_2 | A1 | rise | 1-1.25 | 0.32-0.65 (last) | 1 | yes | dlygate4sd3_1 met3_l803_w3 a21oi_2 A1 rise |
| tt | a21oi_2 | A1 | rise | 1-1.25 | on 0 | 3 |  | dlygate4sd3_1 met3_l600_w7 a21oi_2 A1 rise |
| tt | a21oi_2 | A1 | rise | 1.25-1.5 | 0.32-0.65 (last) | 1 | yes | dlygate4sd3_1 met3_l1000_w3 a21oi_2 A1 rise |
| tt | a21oi_2 | A1 | rise | 1.25-1.5 | on 0 | 2 |  | dlygate4sd3_1 met3_l700_w7 a21oi_2 A1 rise |
| tt | a21oi_2 | A1 | rise | 1.5-1.75 | 0.32-0.65 (last) | 1 | yes | dlygate4sd3_1 met3_l1600_w0p5 a21oi_2 A1 rise |
| tt | a21oi_2 | A1 | rise | 1.75-2 | on 0 | 1 |  | dlygate4sd3_1 met3_l600_w15 a21oi_2 A1 rise |
| tt | a21oi_2 | A1 | rise | 2-2.25 | 0.32-0.65 (last) | 1 | yes | dlygate4sd3_1 met3_l1600_w3 a21oi_2 A1 rise |
| tt | a21oi_2 | A1 | rise | 2-2.25 | on 0 | 1 |  | dlygate4sd3_1 met3_l700_w15 a21oi_2 A1 rise |
| tt | a21oi_2 | A1 | rise | 2.25-2.5 | 0.32-0.65 (last) | 1 | yes | dlygate4sd3_1 met3_l2400_w0p5 a21oi_2 A1 rise |
| tt | a21oi_2 | A1 | rise | 3-3.5 | 0.32-0.65 (last) | 2 | yes | dlygate4sd3_1 met3_l2400_w3 a21oi_2 A1 rise |
| tt | a21oi_2 | A1 | rise | 3.5-4 | 0.32-0.65 (last) | 1 | yes | dlygate4sd3_1 met3_l4000_w0p5 a21oi_2 A1 rise |
| tt | a21oi_2 | A1 | rise | 4-4.5 | 0.32-0.65 (last) | 1 | yes | dlygate4sd3_1 met3_l3200_w3 a21oi_2 A1 rise |
| tt | a21oi_2 | A1 | rise | 5-6 | 0.32-0.65 (last) | 1 | yes | dlygate4sd3_1 met3_l4000_w3 a21oi_2 A1 rise |
| tt | a21oi_2 | A2 | fall | 0.01-0.03 | on 0 | 2 |  | buf_8 met3_l150_w0p5 a21oi_2 A2 fall |
| tt | a21oi_2 | A2 | fall | 0.03-0.06 | on 0 | 20 |  | buf_8 met3_l150_w4 a21oi_2 A2 fall |
| tt | a21oi_2 | A2 | fall | 0.06-0.09 | on 0 | 20 |  | buf_8 met3_l300_w15 a21oi_2 A2 fall |
| tt | a21oi_2 | A2 | fall | 0.09-0.12 | on 0 | 14 |  | buf_8 met3_l600_w15 a21oi_2 A2 fall |
| tt | a21oi_2 | A2 | fall | 0.12-0.18 | on 0 | 22 |  | clkbuf_4 met3_l300_w15 a21oi_2 A2 fall |
| tt | a21oi_2 | A2 | fall | 0.18-0.25 | on 0 | 12 |  | clkbuf_4 met3_l600_w7 a21oi_2 A2 fall |
| tt | a21oi_2 | A2 | fall | 0.25-0.375 | on 0 | 14 |  | clkbuf_4 met3_l600_w15 a21oi_2 A2 fall |
| tt | a21oi_2 | A2 | fall | 0.375-0.5 | on 0 | 7 |  | dlygate4sd3_1 met3_l300_w15 a21oi_2 A2 fall |
| tt | a21oi_2 | A2 | fall | 0.5-0.75 | on 0 | 8 |  | dlygate4sd3_1 met3_l600_w15 a21oi_2 A2 fall |
| tt | a21oi_2 | A2 | fall | 0.75-1 | on 0 | 4 |  | dlygate4sd3_1 met3_l700_w15 a21oi_2 A2 fall |
| tt | a21oi_2 | A2 | fall | 1.25-1.5 | on 0 | 2 |  | dlygate4sd3_1 met3_l2400_w3 a21oi_2 A2 fall |
| tt | a21oi_2 | A2 | fall | 1.5-1.75 | on 0 | 2 |  | dlygate4sd3_1 met3_l3200_w3 a21oi_2 A2 fall |
| tt | a21oi_2 | A2 | fall | 2-2.25 | on 0 | 1 |  | dlygate4sd3_1 met3_l4000_w3 a21oi_2 A2 fall |
| tt | a21oi_2 | A2 | rise | 0.01-0.03 | on 0 | 1 |  | gpiov2 met3_l150_w0p5 a21oi_2 A2 rise |
| tt | a21oi_2 | A2 | rise | 0.03-0.06 | on 0 | 12 |  | buf_8 met3_l150_w0p5 a21oi_2 A2 rise |
| tt | a21oi_2 | A2 | rise | 0.06-0.09 | on 0 | 15 |  | buf_8 met3_l150_w15 a21oi_2 A2 rise |
| tt | a21oi_2 | A2 | rise | 0.09-0.12 | on 0 | 11 |  | buf_8 met3_l600_w2 a21oi_2 A2 rise |
| tt | a21oi_2 | A2 | rise | 0.12-0.18 | on 0 | 16 |  | buf_8 met3_l300_w15 a21oi_2 A2 rise |
| tt | a21oi_2 | A2 | rise | 0.18-0.25 | on 0 | 13 |  | buf_8 met3_l600_w15 a21oi_2 A2 rise |
| tt | a21oi_2 | A2 | rise | 0.25-0.375 | on 0 | 16 |  | buf_8 met3_l700_w15 a21oi_2 A2 rise |
| tt | a21oi_2 | A2 | rise | 0.375-0.5 | on 0 | 8 |  | clkbuf_4 met3_l600_w15 a21oi_2 A2 rise |
| tt | a21oi_2 | A2 | rise | 0.5-0.75 | on 0 | 10 |  | clkbuf_4 met3_l700_w15 a21oi_2 A2 rise |
| tt | a21oi_2 | A2 | rise | 0.75-1 | on 0 | 8 |  | dlygate4sd3_1 met3_l300_w15 a21oi_2 A2 rise |
| tt | a21oi_2 | A2 | rise | 1-1.25 | on 0 | 4 |  | dlygate4sd3_1 met3_l600_w7 a21oi_2 A2 rise |
| tt | a21oi_2 | A2 | rise | 1.25-1.5 | on 0 | 3 |  | dlygate4sd3_1 met3_l700_w7 a21oi_2 A2 rise |
| tt | a21oi_2 | A2 | rise | 1.5-1.75 | on 0 | 1 |  | dlygate4sd3_1 met3_l1600_w0p5 a21oi_2 A2 rise |
| tt | a21oi_2 | A2 | rise | 1.75-2 | on 0 | 1 |  | dlygate4sd3_1 met3_l600_w15 a21oi_2 A2 rise |
| tt | a21oi_2 | A2 | rise | 2-2.25 | on 0 | 2 |  | dlygate4sd3_1 met3_l700_w15 a21oi_2 A2 rise |
| tt | a21oi_2 | A2 | rise | 2.25-2.5 | on 0 | 1 |  | dlygate4sd3_1 met3_l2400_w0p5 a21oi_2 A2 rise |
| tt | a21oi_2 | A2 | rise | 3-3.5 | on 0 | 2 |  | dlygate4sd3_1 met3_l2400_w3 a21oi_2 A2 rise |
| tt | a21oi_2 | A2 | rise | 3.5-4 | on 0 | 1 |  | dlygate4sd3_1 met3_l4000_w0p5 a21oi_2 A2 rise |
| tt | a21oi_2 | A2 | rise | 4-4.5 | on 0 | 1 |  | dlygate4sd3_1 met3_l3200_w3 a21oi_2 A2 rise |
| tt | a21oi_2 | A2 | rise | 5-6 | on 0 | 1 |  | dlygate4sd3_1 met3_l4000_w3 a21oi_2 A2 rise |
| tt | a21oi_2 | A2 | rise | on 0.06 | on 0 | 1 |  | buf_8 met3_l300_w2 a21oi_2 A2 rise |
| tt | a21oi_2 | B1 | fall | 0.01-0.03 | on 0 | 2 |  | buf_8 met3_l150_w0p5 a21oi_2 B1 fall |
| tt | a21oi_2 | B1 | fall | 0.03-0.06 | on 0 | 20 |  | buf_8 met3_l150_w4 a21oi_2 B1 fall |
| tt | a21oi_2 | B1 | fall | 0.06-0.09 | on 0 | 20 |  | buf_8 met3_l300_w15 a21oi_2 B1 fall |
| tt | a21oi_2 | B1 | fall | 0.09-0.12 | on 0 | 14 |  | buf_8 met3_l600_w15 a21oi_2 B1 fall |
| tt | a21oi_2 | B1 | fall | 0.12-0.18 | on 0 | 22 |  | clkbuf_4 met3_l300_w15 a21oi_2 B1 fall |
| tt | a21oi_2 | B1 | fall | 0.18-0.25 | on 0 | 12 |  | clkbuf_4 met3_l600_w7 a21oi_2 B1 fall |
| tt | a21oi_2 | B1 | fall | 0.25-0.375 | on 0 | 14 |  | clkbuf_4 met3_l600_w15 a21oi_2 B1 fall |
| tt | a21oi_2 | B1 | fall | 0.375-0.5 | on 0 | 7 |  | dlygate4sd3_1 met3_l300_w15 a21oi_2 B1 fall |
| tt | a21oi_2 | B1 | fall | 0.5-0.75 | on 0 | 8 |  | dlygate4sd3_1 met3_l600_w15 a21oi_2 B1 fall |
| tt | a21oi_2 | B1 | fall | 0.75-1 | on 0 | 4 |  | dlygate4sd3_1 met3_l700_w15 a21oi_2 B1 fall |
| tt | a21oi_2 | B1 | fall | 1.25-1.5 | on 0 | 2 |  | dlygate4sd3_1 met3_l2400_w3 a21oi_2 B1 fall |
| tt | a21oi_2 | B1 | fall | 1.5-1.75 | on 0 | 2 |  | dlygate4sd3_1 met3_l3200_w3 a21oi_2 B1 fall |
| tt | a21oi_2 | B1 | fall | 2-2.25 | on 0 | 1 |  | dlygate4sd3_1 met3_l4000_w3 a21oi_2 B1 fall |
| tt | a21oi_2 | B1 | rise | 0.01-0.03 | on 0 | 1 |  | gpiov2 met3_l150_w0p5 a21oi_2 B1 rise |
| tt | a21oi_2 | B1 | rise | 0.03-0.06 | on 0 | 13 |  | buf_8 met3_l150_w0p5 a21oi_2 B1 rise |
| tt | a21oi_2 | B1 | rise | 0.06-0.09 | on 0 | 15 |  | buf_8 met3_l150_w15 a21oi_2 B1 rise |
| tt | a21oi_2 | B1 | rise | 0.09-0.12 | on 0 | 11 |  | buf_8 met3_l600_w2 a21oi_2 B1 rise |
| tt | a21oi_2 | B1 | rise | 0.12-0.18 | on 0 | 16 |  | buf_8 met3_l300_w15 a21oi_2 B1 rise |
| tt | a21oi_2 | B1 | rise | 0.18-0.25 | on 0 | 13 |  | buf_8 met3_l600_w15 a21oi_2 B1 rise |
| tt | a21oi_2 | B1 | rise | 0.25-0.375 | on 0 | 16 |  | buf_8 met3_l700_w15 a21oi_2 B1 rise |
| tt | a21oi_2 | B1 | rise | 0.375-0.5 | on 0 | 8 |  | clkbuf_4 met3_l600_w15 a21oi_2 B1 rise |
| tt | a21oi_2 | B1 | rise | 0.5-0.75 | on 0 | 10 |  | clkbuf_4 met3_l700_w15 a21oi_2 B1 rise |
| tt | a21oi_2 | B1 | rise | 0.75-1 | on 0 | 8 |  | dlygate4sd3_1 met3_l300_w15 a21oi_2 B1 rise |
| tt | a21oi_2 | B1 | rise | 1-1.25 | on 0 | 4 |  | dlygate4sd3_1 met3_l600_w7 a21oi_2 B1 rise |
| tt | a21oi_2 | B1 | rise | 1.25-1.5 | on 0 | 3 |  | dlygate4sd3_1 met3_l700_w7 a21oi_2 B1 rise |
| tt | a21oi_2 | B1 | rise | 1.5-1.75 | on 0 | 1 |  | dlygate4sd3_1 met3_l1600_w0p5 a21oi_2 B1 rise |
| tt | a21oi_2 | B1 | rise | 1.75-2 | on 0 | 1 |  | dlygate4sd3_1 met3_l600_w15 a21oi_2 B1 rise |
| tt | a21oi_2 | B1 | rise | 2-2.25 | on 0 | 2 |  | dlygate4sd3_1 met3_l700_w15 a21oi_2 B1 rise |
| tt | a21oi_2 | B1 | rise | 2.25-2.5 | on 0 | 1 |  | dlygate4sd3_1 met3_l2400_w0p5 a21oi_2 B1 rise |
| tt | a21oi_2 | B1 | rise | 3-3.5 | on 0 | 2 |  | dlygate4sd3_1 met3_l2400_w3 a21oi_2 B1 rise |
| tt | a21oi_2 | B1 | rise | 3.5-4 | on 0 | 1 |  | dlygate4sd3_1 met3_l4000_w0p5 a21oi_2 B1 rise |
| tt | a21oi_2 | B1 | rise | 4-4.5 | on 0 | 1 |  | dlygate4sd3_1 met3_l3200_w3 a21oi_2 B1 rise |
| tt | a21oi_2 | B1 | rise | 5-6 | on 0 | 1 |  | dlygate4sd3_1 met3_l4000_w3 a21oi_2 B1 rise |
| tt | buf_8 | A | fall | on 0.06 | 0.01-0.02 | 9 |  | buf_8 met3_l150_w0p5 a21oi_2 A1 fall |
| tt | buf_8 | A | fall | on 0.06 | 0.02-0.03 | 17 |  | buf_8 met3_l150_w2 a21oi_2 A1 fall |
| tt | buf_8 | A | fall | on 0.06 | 0.03-0.06 | 42 |  | buf_8 met3_l150_w7 a21oi_2 A1 fall |
| tt | buf_8 | A | fall | on 0.06 | 0.06-0.11 | 71 |  | buf_8 met3_l300_w15 a21oi_2 A1 fall |
| tt | buf_8 | A | fall | on 0.06 | 0.11-0.16 | 22 |  | buf_8 met3_l700_w7 a21oi_2 A1 fall |
| tt | buf_8 | A | fall | on 0.06 | 0.16-0.32 | 49 |  | buf_8 met3_l600_w15 a21oi_2 A1 fall |
| tt | buf_8 | A | fall | on 0.06 | 0.32-0.65 | 14 |  | buf_8 met3_l3200_w3 a21oi_2 A1 fall |
| tt | buf_8 | A | rise | on 0.06 | 0.01-0.02 | 9 |  | buf_8 met3_l150_w0p5 a21oi_2 A1 rise |
| tt | buf_8 | A | rise | on 0.06 | 0.02-0.03 | 16 |  | buf_8 met3_l150_w2 a21oi_2 A1 rise |
| tt | buf_8 | A | rise | on 0.06 | 0.03-0.06 | 43 |  | buf_8 met3_l150_w7 a21oi_2 A1 rise |
| tt | buf_8 | A | rise | on 0.06 | 0.06-0.11 | 71 |  | buf_8 met3_l300_w15 a21oi_2 A1 rise |
| tt | buf_8 | A | rise | on 0.06 | 0.11-0.16 | 22 |  | buf_8 met3_l700_w7 a21oi_2 A1 rise |
| tt | buf_8 | A | rise | on 0.06 | 0.16-0.32 | 48 |  | buf_8 met3_l600_w15 a21oi_2 A1 rise |
| tt | buf_8 | A | rise | on 0.06 | 0.32-0.65 | 15 |  | buf_8 met3_l3200_w3 a21oi_2 A1 rise |
| tt | clkbuf_4 | A | fall | on 0.06 | 0.01-0.03 | 25 |  | clkbuf_4 met3_l150_w0p5 a21oi_2 A1 fall |
| tt | clkbuf_4 | A | fall | on 0.06 | 0.03-0.06 | 43 |  | clkbuf_4 met3_l150_w7 a21oi_2 A1 fall |
| tt | clkbuf_4 | A | fall | on 0.06 | 0.06-0.12 | 72 |  | clkbuf_4 met3_l300_w15 a21oi_2 A1 fall |
| tt | clkbuf_4 | A | fall | on 0.06 | 0.12-0.24 | 49 |  | clkbuf_4 met3_l600_w15 a21oi_2 A1 fall |
| tt | clkbuf_4 | A | fall | on 0.06 | 0.24-0.65 | 35 |  | clkbuf_4 met3_l2400_w3 a21oi_2 A1 fall |
| tt | clkbuf_4 | A | rise | on 0.06 | 0.01-0.03 | 25 |  | clkbuf_4 met3_l150_w0p5 a21oi_2 A1 rise |
| tt | clkbuf_4 | A | rise | on 0.06 | 0.03-0.06 | 43 |  | clkbuf_4 met3_l150_w7 a21oi_2 A1 rise |
| tt | clkbuf_4 | A | rise | on 0.06 | 0.06-0.12 | 72 |  | clkbuf_4 met3_l300_w15 a21oi_2 A1 rise |
| tt | clkbuf_4 | A | rise | on 0.06 | 0.12-0.24 | 49 |  | clkbuf_4 met3_l600_w15 a21oi_2 A1 rise |
| tt | clkbuf_4 | A | rise | on 0.06 | 0.24-0.65 | 35 |  | clkbuf_4 met3_l2400_w3 a21oi_2 A1 rise |
| tt | dlygate4sd3_1 | A | fall | on 0.06 | 0.0075-0.08 | 96 |  | dlygate4sd3_1 met3_l150_w0p5 a21oi_2 A1 fall |
| tt | dlygate4sd3_1 | A | fall | on 0.06 | 0.08-0.65 | 128 |  | dlygate4sd3_1 met3_l300_w15 a21oi_2 A1 fall |
| tt | dlygate4sd3_1 | A | rise | on 0.06 | 0.0075-0.08 | 96 |  | dlygate4sd3_1 met3_l150_w0p5 a21oi_2 A1 rise |
| tt | dlygate4sd3_1 | A | rise | on 0.06 | 0.08-0.65 | 128 |  | dlygate4sd3_1 met3_l300_w15 a21oi_2 A1 rise |
| tt | gpiov2 | PAD | fall | on 0.06 | 0.01-0.04 | 41 |  | gpiov2 met3_l150_w0p5 a21oi_2 A1 fall |
| tt | gpiov2 | PAD | fall | on 0.06 | 0.04-0.16 | 120 |  | gpiov2 met3_l150_w15 a21oi_2 A1 fall |
| tt | gpiov2 | PAD | fall | on 0.06 | 0.16-0.65 | 63 |  | gpiov2 met3_l600_w15 a21oi_2 A1 fall |
| tt | gpiov2 | PAD | rise | on 0.06 | 0.01-0.04 | 41 |  | gpiov2 met3_l150_w0p5 a21oi_2 A1 rise |
| tt | gpiov2 | PAD | rise | on 0.06 | 0.04-0.16 | 120 |  | gpiov2 met3_l150_w15 a21oi_2 A1 rise |
| tt | gpiov2 | PAD | rise | on 0.06 | 0.16-0.65 | 63 |  | gpiov2 met3_l600_w15 a21oi_2 A1 rise |
| tt | mux2_1 | A0 | fall | 0.01-0.06 | on 0 | 25 |  | buf_8 met3_l150_w0p5 mux2_1 A0 fall |
| tt | mux2_1 | A0 | fall | 0.06-0.18 | on 0 | 53 |  | buf_8 met3_l600_w7 mux2_1 A0 fall |
| tt | mux2_1 | A0 | fall | 0.18-0.375 | on 0 | 27 |  | clkbuf_4 met3_l600_w7 mux2_1 A0 fall |
| tt | mux2_1 | A0 | fall | 0.375-0.5 | on 0 | 6 |  | dlygate4sd3_1 met3_l300_w15 mux2_1 A0 fall |
| tt | mux2_1 | A0 | fall | 0.5-0.75 | on 0 | 8 |  | dlygate4sd3_1 met3_l600_w15 mux2_1 A0 fall |
| tt | mux2_1 | A0 | fall | 0.75-1 | on 0 | 4 |  | dlygate4sd3_1 met3_l700_w15 mux2_1 A0 fall |
| tt | mux2_1 | A0 | fall | 1.25-2 | on 0 | 4 |  | dlygate4sd3_1 met3_l2400_w3 mux2_1 A0 fall |
| tt | mux2_1 | A0 | fall | 2-2.5 | on 0 | 1 |  | dlygate4sd3_1 met3_l4000_w3 mux2_1 A0 fall |
| tt | mux2_1 | A0 | rise | 0.01-0.06 | on 0 | 16 |  | buf_8 met3_l150_w0p5 mux2_1 A0 rise |
| tt | mux2_1 | A0 | rise | 0.06-0.18 | on 0 | 42 |  | buf_8 met3_l150_w15 mux2_1 A0 rise |
| tt | mux2_1 | A0 | rise | 0.18-0.375 | on 0 | 27 |  | buf_8 met3_l600_w15 mux2_1 A0 rise |
| tt | mux2_1 | A0 | rise | 0.375-0.5 | on 0 | 9 |  | clkbuf_4 met3_l600_w15 mux2_1 A0 rise |
| tt | mux2_1 | A0 | rise | 0.5-0.75 | on 0 | 9 |  | clkbuf_4 met3_l700_w15 mux2_1 A0 rise |
| tt | mux2_1 | A0 | rise | 0.75-1 | on 0 | 8 |  | dlygate4sd3_1 met3_l300_w15 mux2_1 A0 rise |
| tt | mux2_1 | A0 | rise | 1-1.25 | on 0 | 4 |  | dlygate4sd3_1 met3_l600_w7 mux2_1 A0 rise |
| tt | mux2_1 | A0 | rise | 1.25-2 | on 0 | 5 |  | dlygate4sd3_1 met3_l600_w15 mux2_1 A0 rise |
| tt | mux2_1 | A0 | rise | 2-2.5 | on 0 | 3 |  | dlygate4sd3_1 met3_l700_w15 mux2_1 A0 rise |
| tt | mux2_1 | A0 | rise | 2.75-3 | on 0 | 1 |  | dlygate4sd3_1 met3_l3200_w0p5 mux2_1 A0 rise |
| tt | mux2_1 | A0 | rise | 3-3.5 | on 0 | 1 |  | dlygate4sd3_1 met3_l2400_w3 mux2_1 A0 rise |
| tt | mux2_1 | A0 | rise | 3.5-4 | on 0 | 1 |  | dlygate4sd3_1 met3_l4000_w0p5 mux2_1 A0 rise |
| tt | mux2_1 | A0 | rise | 4-4.5 | on 0 | 1 |  | dlygate4sd3_1 met3_l3200_w3 mux2_1 A0 rise |
| tt | mux2_1 | A0 | rise | 5-6 | on 0 | 1 |  | dlygate4sd3_1 met3_l4000_w3 mux2_1 A0 rise |
| tt | mux2_1 | A1 | fall | 0.01-0.06 | on 0 | 25 |  | buf_8 met3_l150_w0p5 mux2_1 A1 fall |
| tt | mux2_1 | A1 | fall | 0.06-0.18 | on 0 | 53 |  | buf_8 met3_l600_w7 mux2_1 A1 fall |
| tt | mux2_1 | A1 | fall | 0.18-0.375 | on 0 | 27 |  | clkbuf_4 met3_l600_w7 mux2_1 A1 fall |
| tt | mux2_1 | A1 | fall | 0.375-0.5 | on 0 | 6 |  | dlygate4sd3_1 met3_l300_w15 mux2_1 A1 fall |
| tt | mux2_1 | A1 | fall | 0.5-0.75 | on 0 | 8 |  | dlygate4sd3_1 met3_l600_w15 mux2_1 A1 fall |
| tt | mux2_1 | A1 | fall | 0.75-1 | on 0 | 4 |  | dlygate4sd3_1 met3_l700_w15 mux2_1 A1 fall |
| tt | mux2_1 | A1 | fall | 1.25-2 | on 0 | 4 |  | dlygate4sd3_1 met3_l2400_w3 mux2_1 A1 fall |
| tt | mux2_1 | A1 | fall | 2-2.5 | on 0 | 1 |  | dlygate4sd3_1 met3_l4000_w3 mux2_1 A1 fall |
| tt | mux2_1 | A1 | rise | 0.01-0.06 | on 0 | 16 |  | buf_8 met3_l150_w0p5 mux2_1 A1 rise |
| tt | mux2_1 | A1 | rise | 0.06-0.18 | on 0 | 41 |  | buf_8 met3_l150_w15 mux2_1 A1 rise |
| tt | mux2_1 | A1 | rise | 0.18-0.375 | on 0 | 28 |  | buf_8 met3_l600_w15 mux2_1 A1 rise |
| tt | mux2_1 | A1 | rise | 0.375-0.5 | on 0 | 9 |  | clkbuf_4 met3_l600_w15 mux2_1 A1 rise |
| tt | mux2_1 | A1 | rise | 0.5-0.75 | on 0 | 9 |  | clkbuf_4 met3_l700_w15 mux2_1 A1 rise |
| tt | mux2_1 | A1 | rise | 0.75-1 | on 0 | 8 |  | dlygate4sd3_1 met3_l300_w15 mux2_1 A1 rise |
| tt | mux2_1 | A1 | rise | 1-1.25 | on 0 | 4 |  | dlygate4sd3_1 met3_l600_w7 mux2_1 A1 rise |
| tt | mux2_1 | A1 | rise | 1.25-2 | on 0 | 5 |  | dlygate4sd3_1 met3_l600_w15 mux2_1 A1 rise |
| tt | mux2_1 | A1 | rise | 2-2.5 | on 0 | 3 |  | dlygate4sd3_1 met3_l700_w15 mux2_1 A1 rise |
| tt | mux2_1 | A1 | rise | 3-3.5 | on 0 | 2 |  | dlygate4sd3_1 met3_l2400_w3 mux2_1 A1 rise |
| tt | mux2_1 | A1 | rise | 3.5-4 | on 0 | 1 |  | dlygate4sd3_1 met3_l4000_w0p5 mux2_1 A1 rise |
| tt | mux2_1 | A1 | rise | 4-4.5 | on 0 | 1 |  | dlygate4sd3_1 met3_l3200_w3 mux2_1 A1 rise |
| tt | mux2_1 | A1 | rise | 5-6 | on 0 | 1 |  | dlygate4sd3_1 met3_l4000_w3 mux2_1 A1 rise |
| tt | mux2_1 | S | fall | 0.01-0.06 | on 0 | 22 |  | buf_8 met3_l150_w0p5 mux2_1 S fall |
| tt | mux2_1 | S | fall | 0.06-0.18 | on 0 | 56 |  | buf_8 met3_l300_w15 mux2_1 S fall |
| tt | mux2_1 | S | fall | 0.18-0.375 | on 0 | 25 |  | clkbuf_4 met3_l600_w7 mux2_1 S fall |
| tt | mux2_1 | S | fall | 0.375-0.5 | on 0 | 8 |  | dlygate4sd3_1 met3_l300_w15 mux2_1 S fall |
| tt | mux2_1 | S | fall | 0.5-0.75 | on 0 | 8 |  | dlygate4sd3_1 met3_l600_w15 mux2_1 S fall |
| tt | mux2_1 | S | fall | 0.75-1 | on 0 | 4 |  | dlygate4sd3_1 met3_l700_w15 mux2_1 S fall |
| tt | mux2_1 | S | fall | 1.25-2 | on 0 | 4 |  | dlygate4sd3_1 met3_l2400_w3 mux2_1 S fall |
| tt | mux2_1 | S | fall | 2-2.5 | on 0 | 1 |  | dlygate4sd3_1 met3_l4000_w3 mux2_1 S fall |
| tt | mux2_1 | S | rise | 0.01-0.06 | on 0 | 14 |  | buf_8 met3_l150_w0p5 mux2_1 S rise |
| tt | mux2_1 | S | rise | 0.06-0.18 | on 0 | 42 |  | buf_8 met3_l150_w15 mux2_1 S rise |
| tt | mux2_1 | S | rise | 0.18-0.375 | on 0 | 29 |  | buf_8 met3_l600_w15 mux2_1 S rise |
| tt | mux2_1 | S | rise | 0.375-0.5 | on 0 | 9 |  | clkbuf_4 met3_l600_w15 mux2_1 S rise |
| tt | mux2_1 | S | rise | 0.5-0.75 | on 0 | 9 |  | clkbuf_4 met3_l700_w15 mux2_1 S rise |
| tt | mux2_1 | S | rise | 0.75-1 | on 0 | 8 |  | dlygate4sd3_1 met3_l300_w15 mux2_1 S rise |
| tt | mux2_1 | S | rise | 1-1.25 | on 0 | 4 |  | dlygate4sd3_1 met3_l600_w7 mux2_1 S rise |
| tt | mux2_1 | S | rise | 1.25-2 | on 0 | 5 |  | dlygate4sd3_1 met3_l600_w15 mux2_1 S rise |
| tt | mux2_1 | S | rise | 2-2.5 | on 0 | 3 |  | dlygate4sd3_1 met3_l700_w15 mux2_1 S rise |
| tt | mux2_1 | S | rise | 3-3.5 | on 0 | 2 |  | dlygate4sd3_1 met3_l2400_w3 mux2_1 S rise |
| tt | mux2_1 | S | rise | 3.5-4 | on 0 | 1 |  | dlygate4sd3_1 met3_l4000_w0p5 mux2_1 S rise |
| tt | mux2_1 | S | rise | 4-4.5 | on 0 | 1 |  | dlygate4sd3_1 met3_l3200_w3 mux2_1 S rise |
| tt | mux2_1 | S | rise | 5-6 | on 0 | 1 |  | dlygate4sd3_1 met3_l4000_w3 mux2_1 S rise |
| ss | a21oi_2 | A1 | fall | 0.03-0.06 | on 0 | 6 |  | buf_8 met3_l150_w0p5 a21oi_2 A1 fall |
| ss | a21oi_2 | A1 | fall | 0.06-0.09 | on 0 | 13 |  | buf_8 met3_l150_w15 a21oi_2 A1 fall |
| ss | a21oi_2 | A1 | fall | 0.09-0.12 | on 0 | 13 |  | buf_8 met3_l300_w15 a21oi_2 A1 fall |
| ss | a21oi_2 | A1 | fall | 0.12-0.18 | on 0 | 18 |  | buf_8 met3_l600_w7 a21oi_2 A1 fall |
| ss | a21oi_2 | A1 | fall | 0.18-0.25 | on 0 | 15 |  | buf_8 met3_l600_w15 a21oi_2 A1 fall |
| ss | a21oi_2 | A1 | fall | 0.25-0.375 | on 0 | 17 |  | clkbuf_4 met3_l300_w15 a21oi_2 A1 fall |
| ss | a21oi_2 | A1 | fall | 0.375-0.5 | on 0 | 12 |  | clkbuf_4 met3_l600_w7 a21oi_2 A1 fall |
| ss | a21oi_2 | A1 | fall | 0.5-0.75 | 0.32-0.65 (last) | 2 | yes | dlygate4sd3_1 met3_l803_w0p5 a21oi_2 A1 fall |
| ss | a21oi_2 | A1 | fall | 0.5-0.75 | on 0 | 11 |  | clkbuf_4 met3_l600_w15 a21oi_2 A1 fall |
| ss | a21oi_2 | A1 | fall | 0.75-1 | 0.32-0.65 (last) | 1 | yes | dlygate4sd3_1 met3_l803_w3 a21oi_2 A1 fall |
| ss | a21oi_2 | A1 | fall | 0.75-1 | on 0 | 3 |  | dlygate4sd3_1 met3_l600_w7 a21oi_2 A1 fall |
| ss | a21oi_2 | A1 | fall | 1-1.25 | 0.32-0.65 (last) | 2 | yes | dlygate4sd3_1 met3_l1000_w3 a21oi_2 A1 fall |
| ss | a21oi_2 | A1 | fall | 1-1.25 | on 0 | 3 |  | dlygate4sd3_1 met3_l700_w7 a21oi_2 A1 fall |
| ss | a21oi_2 | A1 | fall | 1.25-1.5 | on 0 | 3 |  | dlygate4sd3_1 met3_l600_w15 a21oi_2 A1 fall |
| ss | a21oi_2 | A1 | fall | 1.5-1.75 | 0.32-0.65 (last) | 2 | yes | dlygate4sd3_1 met3_l1600_w3 a21oi_2 A1 fall |
| ss | a21oi_2 | A1 | fall | 1.5-1.75 | on 0 | 2 |  | dlygate4sd3_1 met3_l700_w15 a21oi_2 A1 fall |
| ss | a21oi_2 | A1 | fall | 2.25-2.5 | 0.32-0.65 (last) | 2 | yes | dlygate4sd3_1 met3_l2400_w3 a21oi_2 A1 fall |
| ss | a21oi_2 | A1 | fall | 2.5-3 | 0.32-0.65 (last) | 1 | yes | dlygate4sd3_1 met3_l4000_w0p5 a21oi_2 A1 fall |
| ss | a21oi_2 | A1 | fall | 3-3.5 | 0.32-0.65 (last) | 1 | yes | dlygate4sd3_1 met3_l3200_w3 a21oi_2 A1 fall |
| ss | a21oi_2 | A1 | fall | 3.5-4 | 0.32-0.65 (last) | 1 | yes | dlygate4sd3_1 met3_l4000_w3 a21oi_2 A1 fall |
| ss | a21oi_2 | A1 | rise | 0.03-0.06 | on 0 | 4 |  | buf_8 met3_l150_w0p5 a21oi_2 A1 rise |
| ss | a21oi_2 | A1 | rise | 0.06-0.09 | on 0 | 9 |  | buf_8 met3_l150_w2 a21oi_2 A1 rise |
| ss | a21oi_2 | A1 | rise | 0.09-0.12 | on 0 | 8 |  | buf_8 met3_l300_w2 a21oi_2 A1 rise |
| ss | a21oi_2 | A1 | rise | 0.12-0.18 | on 0 | 18 |  | buf_8 met3_l150_w15 a21oi_2 A1 rise |
| ss | a21oi_2 | A1 | rise | 0.18-0.25 | on 0 | 12 |  | buf_8 met3_l300_w15 a21oi_2 A1 rise |
| ss | a21oi_2 | A1 | rise | 0.25-0.375 | on 0 | 14 |  | buf_8 met3_l700_w7 a21oi_2 A1 rise |
| ss | a21oi_2 | A1 | rise | 0.375-0.5 | on 0 | 14 |  | buf_8 met3_l600_w15 a21oi_2 A1 rise |
| ss | a21oi_2 | A1 | rise | 0.5-0.75 | on 0 | 11 |  | clkbuf_4 met3_l700_w7 a21oi_2 A1 rise |
| ss | a21oi_2 | A1 | rise | 0.75-1 | on 0 | 9 |  | clkbuf_4 met3_l600_w15 a21oi_2 A1 rise |
| ss | a21oi_2 | A1 | rise | 1-1.25 | on 0 | 5 |  | dlygate4sd3_1 met3_l300_w7 a21oi_2 A1 rise |
| ss | a21oi_2 | A1 | rise | 1.25-1.5 | 0.32-0.65 (last) | 1 | yes | dlygate4sd3_1 met3_l803_w0p5 a21oi_2 A1 rise |
| ss | a21oi_2 | A1 | rise | 1.25-1.5 | on 0 | 3 |  | dlygate4sd3_1 met3_l600_w4 a21oi_2 A1 rise |
| ss | a21oi_2 | A1 | rise | 1.5-1.75 | 0.32-0.65 (last) | 1 | yes | dlygate4sd3_1 met3_l1000_w0p5 a21oi_2 A1 rise |
| ss | a21oi_2 | A1 | rise | 1.5-1.75 | on 0 | 4 |  | dlygate4sd3_1 met3_l300_w15 a21oi_2 A1 rise |
| ss | a21oi_2 | A1 | rise | 1.75-2 | 0.32-0.65 (last) | 1 | yes | dlygate4sd3_1 met3_l803_w3 a21oi_2 A1 rise |
| ss | a21oi_2 | A1 | rise | 1.75-2 | on 0 | 1 |  | dlygate4sd3_1 met3_l600_w7 a21oi_2 A1 rise |
| ss | a21oi_2 | A1 | rise | 2-2.25 | 0.32-0.65 (last) | 1 | yes | dlygate4sd3_1 met3_l1000_w3 a21oi_2 A1 rise |
| ss | a21oi_2 | A1 | rise | 2-2.25 | on 0 | 2 |  | dlygate4sd3_1 met3_l700_w7 a21oi_2 A1 rise |
| ss | a21oi_2 | A1 | rise | 2.25-2.5 | 0.32-0.65 (last) | 1 | yes | dlygate4sd3_1 met3_l1600_w0p5 a21oi_2 A1 rise |
| ss | a21oi_2 | A1 | rise | 3-3.5 | 0.32-0.65 (last) | 1 | yes | dlygate4sd3_1 met3_l1600_w3 a21oi_2 A1 rise |
| ss | a21oi_2 | A1 | rise | 3-3.5 | on 0 | 1 |  | dlygate4sd3_1 met3_l600_w15 a21oi_2 A1 rise |
| ss | a21oi_2 | A1 | rise | 3.5-4 | 0.32-0.65 (last) | 1 | yes | dlygate4sd3_1 met3_l2400_w0p5 a21oi_2 A1 rise |
| ss | a21oi_2 | A1 | rise | 3.5-4 | on 0 | 1 |  | dlygate4sd3_1 met3_l700_w15 a21oi_2 A1 rise |
| ss | a21oi_2 | A1 | rise | 4.5-5 | 0.32-0.65 (last) | 1 | yes | dlygate4sd3_1 met3_l3200_w0p5 a21oi_2 A1 rise |
| ss | a21oi_2 | A1 | rise | 5-6 | 0.32-0.65 (last) | 1 | yes | dlygate4sd3_1 met3_l2400_w3 a21oi_2 A1 rise |
| ss | a21oi_2 | A1 | rise | 6-7 | 0.32-0.65 (last) | 2 | yes | dlygate4sd3_1 met3_l3200_w3 a21oi_2 A1 rise |
| ss | a21oi_2 | A1 | rise | 8-9 | 0.32-0.65 (last) | 1 | yes | dlygate4sd3_1 met3_l4000_w3 a21oi_2 A1 rise |
| ss | a21oi_2 | A2 | fall | 0.03-0.06 | on 0 | 6 |  | buf_8 met3_l150_w0p5 a21oi_2 A2 fall |
| ss | a21oi_2 | A2 | fall | 0.06-0.09 | on 0 | 13 |  | buf_8 met3_l150_w15 a21oi_2 A2 fall |
| ss | a21oi_2 | A2 | fall | 0.09-0.12 | on 0 | 13 |  | buf_8 met3_l300_w15 a21oi_2 A2 fall |
| ss | a21oi_2 | A2 | fall | 0.12-0.18 | on 0 | 18 |  | buf_8 met3_l600_w7 a21oi_2 A2 fall |
| ss | a21oi_2 | A2 | fall | 0.18-0.25 | on 0 | 15 |  | buf_8 met3_l600_w15 a21oi_2 A2 fall |
| ss | a21oi_2 | A2 | fall | 0.25-0.375 | on 0 | 17 |  | clkbuf_4 met3_l300_w15 a21oi_2 A2 fall |
| ss | a21oi_2 | A2 | fall | 0.375-0.5 | on 0 | 12 |  | clkbuf_4 met3_l600_w7 a21oi_2 A2 fall |
| ss | a21oi_2 | A2 | fall | 0.5-0.75 | on 0 | 13 |  | clkbuf_4 met3_l600_w15 a21oi_2 A2 fall |
| ss | a21oi_2 | A2 | fall | 0.75-1 | on 0 | 4 |  | dlygate4sd3_1 met3_l600_w7 a21oi_2 A2 fall |
| ss | a21oi_2 | A2 | fall | 1-1.25 | on 0 | 5 |  | dlygate4sd3_1 met3_l700_w7 a21oi_2 A2 fall |
| ss | a21oi_2 | A2 | fall | 1.25-1.5 | on 0 | 3 |  | dlygate4sd3_1 met3_l600_w15 a21oi_2 A2 fall |
| ss | a21oi_2 | A2 | fall | 1.5-1.75 | on 0 | 4 |  | dlygate4sd3_1 met3_l700_w15 a21oi_2 A2 fall |
| ss | a21oi_2 | A2 | fall | 2.25-2.5 | on 0 | 2 |  | dlygate4sd3_1 met3_l2400_w3 a21oi_2 A2 fall |
| ss | a21oi_2 | A2 | fall | 2.5-3 | on 0 | 1 |  | dlygate4sd3_1 met3_l4000_w0p5 a21oi_2 A2 fall |
| ss | a21oi_2 | A2 | fall | 3-3.5 | on 0 | 1 |  | dlygate4sd3_1 met3_l3200_w3 a21oi_2 A2 fall |
| ss | a21oi_2 | A2 | fall | 3.5-4 | on 0 | 1 |  | dlygate4sd3_1 met3_l4000_w3 a21oi_2 A2 fall |
| ss | a21oi_2 | A2 | rise | 0.03-0.06 | on 0 | 4 |  | buf_8 met3_l150_w0p5 a21oi_2 A2 rise |
| ss | a21oi_2 | A2 | rise | 0.06-0.09 | on 0 | 9 |  | buf_8 met3_l150_w2 a21oi_2 A2 rise |
| ss | a21oi_2 | A2 | rise | 0.09-0.12 | on 0 | 8 |  | buf_8 met3_l300_w2 a21oi_2 A2 rise |
| ss | a21oi_2 | A2 | rise | 0.12-0.18 | on 0 | 18 |  | buf_8 met3_l150_w15 a21oi_2 A2 rise |
| ss | a21oi_2 | A2 | rise | 0.18-0.25 | on 0 | 11 |  | buf_8 met3_l300_w15 a21oi_2 A2 rise |
| ss | a21oi_2 | A2 | rise | 0.25-0.375 | on 0 | 15 |  | buf_8 met3_l600_w7 a21oi_2 A2 rise |
| ss | a21oi_2 | A2 | rise | 0.375-0.5 | on 0 | 14 |  | buf_8 met3_l600_w15 a21oi_2 A2 rise |
| ss | a21oi_2 | A2 | rise | 0.5-0.75 | on 0 | 11 |  | clkbuf_4 met3_l700_w7 a21oi_2 A2 rise |
| ss | a21oi_2 | A2 | rise | 0.75-1 | on 0 | 9 |  | clkbuf_4 met3_l600_w15 a21oi_2 A2 rise |
| ss | a21oi_2 | A2 | rise | 1-1.25 | on 0 | 5 |  | dlygate4sd3_1 met3_l300_w7 a21oi_2 A2 rise |
| ss | a21oi_2 | A2 | rise | 1.25-1.5 | on 0 | 4 |  | dlygate4sd3_1 met3_l600_w4 a21oi_2 A2 rise |
| ss | a21oi_2 | A2 | rise | 1.5-1.75 | on 0 | 5 |  | dlygate4sd3_1 met3_l300_w15 a21oi_2 A2 rise |
| ss | a21oi_2 | A2 | rise | 1.75-2 | on 0 | 2 |  | dlygate4sd3_1 met3_l600_w7 a21oi_2 A2 rise |
| ss | a21oi_2 | A2 | rise | 2-2.25 | on 0 | 3 |  | dlygate4sd3_1 met3_l700_w7 a21oi_2 A2 rise |
| ss | a21oi_2 | A2 | rise | 2.25-2.5 | on 0 | 1 |  | dlygate4sd3_1 met3_l1600_w0p5 a21oi_2 A2 rise |
| ss | a21oi_2 | A2 | rise | 3-3.5 | on 0 | 2 |  | dlygate4sd3_1 met3_l600_w15 a21oi_2 A2 rise |
| ss | a21oi_2 | A2 | rise | 3.5-4 | on 0 | 2 |  | dlygate4sd3_1 met3_l700_w15 a21oi_2 A2 rise |
| ss | a21oi_2 | A2 | rise | 4.5-5 | on 0 | 1 |  | dlygate4sd3_1 met3_l3200_w0p5 a21oi_2 A2 rise |
| ss | a21oi_2 | A2 | rise | 5-6 | on 0 | 1 |  | dlygate4sd3_1 met3_l2400_w3 a21oi_2 A2 rise |
| ss | a21oi_2 | A2 | rise | 6-7 | on 0 | 2 |  | dlygate4sd3_1 met3_l3200_w3 a21oi_2 A2 rise |
| ss | a21oi_2 | A2 | rise | 8-9 | on 0 | 1 |  | dlygate4sd3_1 met3_l4000_w3 a21oi_2 A2 rise |
| ss | a21oi_2 | B1 | fall | 0.03-0.06 | on 0 | 6 |  | buf_8 met3_l150_w0p5 a21oi_2 B1 fall |
| ss | a21oi_2 | B1 | fall | 0.06-0.09 | on 0 | 13 |  | buf_8 met3_l150_w15 a21oi_2 B1 fall |
| ss | a21oi_2 | B1 | fall | 0.09-0.12 | on 0 | 13 |  | buf_8 met3_l300_w15 a21oi_2 B1 fall |
| ss | a21oi_2 | B1 | fall | 0.12-0.18 | on 0 | 18 |  | buf_8 met3_l600_w7 a21oi_2 B1 fall |
| ss | a21oi_2 | B1 | fall | 0.18-0.25 | on 0 | 15 |  | buf_8 met3_l600_w15 a21oi_2 B1 fall |
| ss | a21oi_2 | B1 | fall | 0.25-0.375 | on 0 | 17 |  | clkbuf_4 met3_l300_w15 a21oi_2 B1 fall |
| ss | a21oi_2 | B1 | fall | 0.375-0.5 | on 0 | 12 |  | clkbuf_4 met3_l600_w7 a21oi_2 B1 fall |
| ss | a21oi_2 | B1 | fall | 0.5-0.75 | on 0 | 13 |  | clkbuf_4 met3_l600_w15 a21oi_2 B1 fall |
| ss | a21oi_2 | B1 | fall | 0.75-1 | on 0 | 4 |  | dlygate4sd3_1 met3_l600_w7 a21oi_2 B1 fall |
| ss | a21oi_2 | B1 | fall | 1-1.25 | on 0 | 5 |  | dlygate4sd3_1 met3_l700_w7 a21oi_2 B1 fall |
| ss | a21oi_2 | B1 | fall | 1.25-1.5 | on 0 | 3 |  | dlygate4sd3_1 met3_l600_w15 a21oi_2 B1 fall |
| ss | a21oi_2 | B1 | fall | 1.5-1.75 | on 0 | 4 |  | dlygate4sd3_1 met3_l700_w15 a21oi_2 B1 fall |
| ss | a21oi_2 | B1 | fall | 2.25-2.5 | on 0 | 2 |  | dlygate4sd3_1 met3_l2400_w3 a21oi_2 B1 fall |
| ss | a21oi_2 | B1 | fall | 2.5-3 | on 0 | 1 |  | dlygate4sd3_1 met3_l4000_w0p5 a21oi_2 B1 fall |
| ss | a21oi_2 | B1 | fall | 3-3.5 | on 0 | 1 |  | dlygate4sd3_1 met3_l3200_w3 a21oi_2 B1 fall |
| ss | a21oi_2 | B1 | fall | 3.5-4 | on 0 | 1 |  | dlygate4sd3_1 met3_l4000_w3 a21oi_2 B1 fall |
| ss | a21oi_2 | B1 | rise | 0.03-0.06 | on 0 | 4 |  | buf_8 met3_l150_w0p5 a21oi_2 B1 rise |
| ss | a21oi_2 | B1 | rise | 0.06-0.09 | on 0 | 9 |  | buf_8 met3_l150_w2 a21oi_2 B1 rise |
| ss | a21oi_2 | B1 | rise | 0.09-0.12 | on 0 | 8 |  | buf_8 met3_l300_w2 a21oi_2 B1 rise |
| ss | a21oi_2 | B1 | rise | 0.12-0.18 | on 0 | 18 |  | buf_8 met3_l150_w15 a21oi_2 B1 rise |
| ss | a21oi_2 | B1 | rise | 0.18-0.25 | on 0 | 12 |  | buf_8 met3_l300_w15 a21oi_2 B1 rise |
| ss | a21oi_2 | B1 | rise | 0.25-0.375 | on 0 | 14 |  | buf_8 met3_l700_w7 a21oi_2 B1 rise |
| ss | a21oi_2 | B1 | rise | 0.375-0.5 | on 0 | 14 |  | buf_8 met3_l600_w15 a21oi_2 B1 rise |
| ss | a21oi_2 | B1 | rise | 0.5-0.75 | on 0 | 11 |  | clkbuf_4 met3_l700_w7 a21oi_2 B1 rise |
| ss | a21oi_2 | B1 | rise | 0.75-1 | on 0 | 9 |  | clkbuf_4 met3_l600_w15 a21oi_2 B1 rise |
| ss | a21oi_2 | B1 | rise | 1-1.25 | on 0 | 5 |  | dlygate4sd3_1 met3_l300_w7 a21oi_2 B1 rise |
| ss | a21oi_2 | B1 | rise | 1.25-1.5 | on 0 | 4 |  | dlygate4sd3_1 met3_l600_w4 a21oi_2 B1 rise |
| ss | a21oi_2 | B1 | rise | 1.5-1.75 | on 0 | 5 |  | dlygate4sd3_1 met3_l300_w15 a21oi_2 B1 rise |
| ss | a21oi_2 | B1 | rise | 1.75-2 | on 0 | 2 |  | dlygate4sd3_1 met3_l600_w7 a21oi_2 B1 rise |
| ss | a21oi_2 | B1 | rise | 2-2.25 | on 0 | 3 |  | dlygate4sd3_1 met3_l700_w7 a21oi_2 B1 rise |
| ss | a21oi_2 | B1 | rise | 2.25-2.5 | on 0 | 1 |  | dlygate4sd3_1 met3_l1600_w0p5 a21oi_2 B1 rise |
| ss | a21oi_2 | B1 | rise | 3-3.5 | on 0 | 2 |  | dlygate4sd3_1 met3_l600_w15 a21oi_2 B1 rise |
| ss | a21oi_2 | B1 | rise | 3.5-4 | on 0 | 2 |  | dlygate4sd3_1 met3_l700_w15 a21oi_2 B1 rise |
| ss | a21oi_2 | B1 | rise | 4.5-5 | on 0 | 1 |  | dlygate4sd3_1 met3_l3200_w0p5 a21oi_2 B1 rise |
| ss | a21oi_2 | B1 | rise | 5-6 | on 0 | 1 |  | dlygate4sd3_1 met3_l2400_w3 a21oi_2 B1 rise |
| ss | a21oi_2 | B1 | rise | 6-7 | on 0 | 2 |  | dlygate4sd3_1 met3_l3200_w3 a21oi_2 B1 rise |
| ss | a21oi_2 | B1 | rise | 8-9 | on 0 | 1 |  | dlygate4sd3_1 met3_l4000_w3 a21oi_2 B1 rise |
| ss | buf_8 | A | fall | on 0.06 | 0.01-0.02 | 4 |  | buf_8 met3_l150_w0p5 a21oi_2 A1 fall |
| ss | buf_8 | A | fall | on 0.06 | 0.02-0.03 | 15 |  | buf_8 met3_l150_w0p5 a21oi_2 A2 fall |
| ss | buf_8 | A | fall | on 0.06 | 0.03-0.06 | 36 |  | buf_8 met3_l150_w7 a21oi_2 A1 fall |
| ss | buf_8 | A | fall | on 0.06 | 0.06-0.11 | 63 |  | buf_8 met3_l300_w7 a21oi_2 A1 fall |
| ss | buf_8 | A | fall | on 0.06 | 0.11-0.16 | 43 |  | buf_8 met3_l600_w7 a21oi_2 A1 fall |
| ss | buf_8 | A | fall | on 0.06 | 0.16-0.32 | 42 |  | buf_8 met3_l600_w15 a21oi_2 A1 fall |
| ss | buf_8 | A | fall | on 0.06 | 0.32-0.65 | 21 |  | buf_8 met3_l2400_w3 a21oi_2 A1 fall |
| ss | buf_8 | A | rise | on 0.06 | 0.01-0.02 | 4 |  | buf_8 met3_l150_w0p5 a21oi_2 A1 rise |
| ss | buf_8 | A | rise | on 0.06 | 0.02-0.03 | 15 |  | buf_8 met3_l150_w0p5 a21oi_2 A2 rise |
| ss | buf_8 | A | rise | on 0.06 | 0.03-0.06 | 36 |  | buf_8 met3_l150_w7 a21oi_2 A1 rise |
| ss | buf_8 | A | rise | on 0.06 | 0.06-0.11 | 62 |  | buf_8 met3_l300_w7 a21oi_2 A1 rise |
| ss | buf_8 | A | rise | on 0.06 | 0.11-0.16 | 40 |  | buf_8 met3_l600_w7 a21oi_2 A1 rise |
| ss | buf_8 | A | rise | on 0.06 | 0.16-0.32 | 39 |  | buf_8 met3_l600_w15 a21oi_2 A1 rise |
| ss | buf_8 | A | rise | on 0.06 | 0.32-0.65 | 28 |  | buf_8 met3_l2400_w3 a21oi_2 A1 rise |
| ss | clkbuf_4 | A | fall | on 0.06 | 0.01-0.03 | 19 |  | clkbuf_4 met3_l150_w0p5 a21oi_2 A1 fall |
| ss | clkbuf_4 | A | fall | on 0.06 | 0.03-0.06 | 36 |  | clkbuf_4 met3_l150_w7 a21oi_2 A1 fall |
| ss | clkbuf_4 | A | fall | on 0.06 | 0.06-0.12 | 74 |  | clkbuf_4 met3_l300_w7 a21oi_2 A1 fall |
| ss | clkbuf_4 | A | fall | on 0.06 | 0.12-0.24 | 52 |  | clkbuf_4 met3_l600_w7 a21oi_2 A1 fall |
| ss | clkbuf_4 | A | fall | on 0.06 | 0.24-0.65 | 43 |  | clkbuf_4 met3_l700_w15 a21oi_2 A1 fall |
| ss | clkbuf_4 | A | rise | on 0.06 | 0.01-0.03 | 19 |  | clkbuf_4 met3_l150_w0p5 a21oi_2 A1 rise |
| ss | clkbuf_4 | A | rise | on 0.06 | 0.03-0.06 | 36 |  | clkbuf_4 met3_l150_w7 a21oi_2 A1 rise |
| ss | clkbuf_4 | A | rise | on 0.06 | 0.06-0.12 | 74 |  | clkbuf_4 met3_l300_w7 a21oi_2 A1 rise |
| ss | clkbuf_4 | A | rise | on 0.06 | 0.12-0.24 | 47 |  | clkbuf_4 met3_l600_w7 a21oi_2 A1 rise |
| ss | clkbuf_4 | A | rise | on 0.06 | 0.24-0.65 | 48 |  | clkbuf_4 met3_l700_w15 a21oi_2 A1 rise |
| ss | dlygate4sd3_1 | A | fall | on 0.06 | 0.0075-0.08 | 78 |  | dlygate4sd3_1 met3_l150_w0p5 a21oi_2 A1 fall |
| ss | dlygate4sd3_1 | A | fall | on 0.06 | 0.08-0.65 | 146 |  | dlygate4sd3_1 met3_l300_w15 a21oi_2 A1 fall |
| ss | dlygate4sd3_1 | A | rise | on 0.06 | 0.0075-0.08 | 78 |  | dlygate4sd3_1 met3_l150_w0p5 a21oi_2 A1 rise |
| ss | dlygate4sd3_1 | A | rise | on 0.06 | 0.08-0.65 | 146 |  | dlygate4sd3_1 met3_l300_w15 a21oi_2 A1 rise |
| ss | gpiov2 | PAD | fall | on 0.06 | 0.01-0.04 | 33 |  | gpiov2 met3_l150_w0p5 a21oi_2 A1 fall |
| ss | gpiov2 | PAD | fall | on 0.06 | 0.04-0.16 | 127 |  | gpiov2 met3_l150_w15 a21oi_2 A1 fall |
| ss | gpiov2 | PAD | fall | on 0.06 | 0.16-0.65 | 64 |  | gpiov2 met3_l600_w15 a21oi_2 A1 fall |
| ss | gpiov2 | PAD | rise | on 0.06 | 0.01-0.04 | 33 |  | gpiov2 met3_l150_w0p5 a21oi_2 A1 rise |
| ss | gpiov2 | PAD | rise | on 0.06 | 0.04-0.16 | 127 |  | gpiov2 met3_l150_w15 a21oi_2 A1 rise |
| ss | gpiov2 | PAD | rise | on 0.06 | 0.16-0.65 | 64 |  | gpiov2 met3_l600_w15 a21oi_2 A1 rise |
| ss | mux2_1 | A0 | fall | 0.01-0.06 | on 0 | 7 |  | buf_8 met3_l150_w0p5 mux2_1 A0 fall |
| ss | mux2_1 | A0 | fall | 0.06-0.18 | on 0 | 44 |  | buf_8 met3_l150_w15 mux2_1 A0 fall |
| ss | mux2_1 | A0 | fall | 0.18-0.375 | on 0 | 32 |  | buf_8 met3_l600_w15 mux2_1 A0 fall |
| ss | mux2_1 | A0 | fall | 0.375-0.5 | on 0 | 12 |  | clkbuf_4 met3_l600_w7 mux2_1 A0 fall |
| ss | mux2_1 | A0 | fall | 0.5-0.75 | on 0 | 13 |  | clkbuf_4 met3_l600_w15 mux2_1 A0 fall |
| ss | mux2_1 | A0 | fall | 0.75-1 | on 0 | 5 |  | dlygate4sd3_1 met3_l600_w7 mux2_1 A0 fall |
| ss | mux2_1 | A0 | fall | 1-1.25 | on 0 | 3 |  | dlygate4sd3_1 met3_l700_w7 mux2_1 A0 fall |
| ss | mux2_1 | A0 | fall | 1.25-2 | on 0 | 7 |  | dlygate4sd3_1 met3_l600_w15 mux2_1 A0 fall |
| ss | mux2_1 | A0 | fall | 2-2.5 | on 0 | 2 |  | dlygate4sd3_1 met3_l2400_w3 mux2_1 A0 fall |
| ss | mux2_1 | A0 | fall | 2.75-3 | on 0 | 1 |  | dlygate4sd3_1 met3_l4000_w0p5 mux2_1 A0 fall |
| ss | mux2_1 | A0 | fall | 3-3.5 | on 0 | 1 |  | dlygate4sd3_1 met3_l3200_w3 mux2_1 A0 fall |
| ss | mux2_1 | A0 | fall | 3.5-4 | on 0 | 1 |  | dlygate4sd3_1 met3_l4000_w3 mux2_1 A0 fall |
| ss | mux2_1 | A0 | rise | 0.01-0.06 | on 0 | 7 |  | buf_8 met3_l150_w0p5 mux2_1 A0 rise |
| ss | mux2_1 | A0 | rise | 0.06-0.18 | on 0 | 33 |  | buf_8 met3_l150_w4 mux2_1 A0 rise |
| ss | mux2_1 | A0 | rise | 0.18-0.375 | on 0 | 27 |  | buf_8 met3_l300_w15 mux2_1 A0 rise |
| ss | mux2_1 | A0 | rise | 0.375-0.5 | on 0 | 12 |  | buf_8 met3_l600_w15 mux2_1 A0 rise |
| ss | mux2_1 | A0 | rise | 0.5-0.75 | on 0 | 11 |  | clkbuf_4 met3_l700_w7 mux2_1 A0 rise |
| ss | mux2_1 | A0 | rise | 0.75-1 | on 0 | 10 |  | clkbuf_4 met3_l600_w15 mux2_1 A0 rise |
| ss | mux2_1 | A0 | rise | 1-1.25 | on 0 | 5 |  | dlygate4sd3_1 met3_l600_w2 mux2_1 A0 rise |
| ss | mux2_1 | A0 | rise | 1.25-2 | on 0 | 10 |  | dlygate4sd3_1 met3_l300_w15 mux2_1 A0 rise |
| ss | mux2_1 | A0 | rise | 2-2.5 | on 0 | 4 |  | dlygate4sd3_1 met3_l700_w7 mux2_1 A0 rise |
| ss | mux2_1 | A0 | rise | 3-3.5 | on 0 | 2 |  | dlygate4sd3_1 met3_l600_w15 mux2_1 A0 rise |
| ss | mux2_1 | A0 | rise | 3.5-4 | on 0 | 2 |  | dlygate4sd3_1 met3_l700_w15 mux2_1 A0 rise |
| ss | mux2_1 | A0 | rise | 4.5-5 | on 0 | 1 |  | dlygate4sd3_1 met3_l3200_w0p5 mux2_1 A0 rise |
| ss | mux2_1 | A0 | rise | 5-6 | on 0 | 1 |  | dlygate4sd3_1 met3_l2400_w3 mux2_1 A0 rise |
| ss | mux2_1 | A0 | rise | 6-7 | on 0 | 2 |  | dlygate4sd3_1 met3_l3200_w3 mux2_1 A0 rise |
| ss | mux2_1 | A0 | rise | 8-9 | on 0 | 1 |  | dlygate4sd3_1 met3_l4000_w3 mux2_1 A0 rise |
| ss | mux2_1 | A1 | fall | 0.01-0.06 | on 0 | 7 |  | buf_8 met3_l150_w0p5 mux2_1 A1 fall |
| ss | mux2_1 | A1 | fall | 0.06-0.18 | on 0 | 44 |  | buf_8 met3_l150_w15 mux2_1 A1 fall |
| ss | mux2_1 | A1 | fall | 0.18-0.375 | on 0 | 32 |  | buf_8 met3_l600_w15 mux2_1 A1 fall |
| ss | mux2_1 | A1 | fall | 0.375-0.5 | on 0 | 12 |  | clkbuf_4 met3_l600_w7 mux2_1 A1 fall |
| ss | mux2_1 | A1 | fall | 0.5-0.75 | on 0 | 13 |  | clkbuf_4 met3_l600_w15 mux2_1 A1 fall |
| ss | mux2_1 | A1 | fall | 0.75-1 | on 0 | 5 |  | dlygate4sd3_1 met3_l600_w7 mux2_1 A1 fall |
| ss | mux2_1 | A1 | fall | 1-1.25 | on 0 | 3 |  | dlygate4sd3_1 met3_l700_w7 mux2_1 A1 fall |
| ss | mux2_1 | A1 | fall | 1.25-2 | on 0 | 7 |  | dlygate4sd3_1 met3_l600_w15 mux2_1 A1 fall |
| ss | mux2_1 | A1 | fall | 2-2.5 | on 0 | 2 |  | dlygate4sd3_1 met3_l2400_w3 mux2_1 A1 fall |
| ss | mux2_1 | A1 | fall | 2.75-3 | on 0 | 1 |  | dlygate4sd3_1 met3_l4000_w0p5 mux2_1 A1 fall |
| ss | mux2_1 | A1 | fall | 3-3.5 | on 0 | 1 |  | dlygate4sd3_1 met3_l3200_w3 mux2_1 A1 fall |
| ss | mux2_1 | A1 | fall | 3.5-4 | on 0 | 1 |  | dlygate4sd3_1 met3_l4000_w3 mux2_1 A1 fall |
| ss | mux2_1 | A1 | rise | 0.01-0.06 | on 0 | 7 |  | buf_8 met3_l150_w0p5 mux2_1 A1 rise |
| ss | mux2_1 | A1 | rise | 0.06-0.18 | on 0 | 32 |  | buf_8 met3_l150_w4 mux2_1 A1 rise |
| ss | mux2_1 | A1 | rise | 0.18-0.375 | on 0 | 28 |  | buf_8 met3_l300_w15 mux2_1 A1 rise |
| ss | mux2_1 | A1 | rise | 0.375-0.5 | on 0 | 12 |  | buf_8 met3_l600_w15 mux2_1 A1 rise |
| ss | mux2_1 | A1 | rise | 0.5-0.75 | on 0 | 11 |  | clkbuf_4 met3_l700_w7 mux2_1 A1 rise |
| ss | mux2_1 | A1 | rise | 0.75-1 | on 0 | 10 |  | clkbuf_4 met3_l600_w15 mux2_1 A1 rise |
| ss | mux2_1 | A1 | rise | 1-1.25 | on 0 | 5 |  | dlygate4sd3_1 met3_l600_w2 mux2_1 A1 rise |
| ss | mux2_1 | A1 | rise | 1.25-2 | on 0 | 10 |  | dlygate4sd3_1 met3_l300_w15 mux2_1 A1 rise |
| ss | mux2_1 | A1 | rise | 2-2.5 | on 0 | 4 |  | dlygate4sd3_1 met3_l700_w7 mux2_1 A1 rise |
| ss | mux2_1 | A1 | rise | 3-3.5 | on 0 | 2 |  | dlygate4sd3_1 met3_l600_w15 mux2_1 A1 rise |
| ss | mux2_1 | A1 | rise | 3.5-4 | on 0 | 2 |  | dlygate4sd3_1 met3_l700_w15 mux2_1 A1 rise |
| ss | mux2_1 | A1 | rise | 4.5-5 | on 0 | 1 |  | dlygate4sd3_1 met3_l3200_w0p5 mux2_1 A1 rise |
| ss | mux2_1 | A1 | rise | 5-6 | on 0 | 1 |  | dlygate4sd3_1 met3_l2400_w3 mux2_1 A1 rise |
| ss | mux2_1 | A1 | rise | 6-7 | on 0 | 2 |  | dlygate4sd3_1 met3_l3200_w3 mux2_1 A1 rise |
| ss | mux2_1 | A1 | rise | 8-9 | on 0 | 1 |  | dlygate4sd3_1 met3_l4000_w3 mux2_1 A1 rise |
| ss | mux2_1 | S | fall | 0.01-0.06 | on 0 | 7 |  | buf_8 met3_l150_w0p5 mux2_1 S fall |
| ss | mux2_1 | S | fall | 0.06-0.18 | on 0 | 43 |  | buf_8 met3_l150_w15 mux2_1 S fall |
| ss | mux2_1 | S | fall | 0.18-0.375 | on 0 | 32 |  | buf_8 met3_l600_w15 mux2_1 S fall |
| ss | mux2_1 | S | fall | 0.375-0.5 | on 0 | 12 |  | clkbuf_4 met3_l600_w7 mux2_1 S fall |
| ss | mux2_1 | S | fall | 0.5-0.75 | on 0 | 13 |  | clkbuf_4 met3_l600_w15 mux2_1 S fall |
| ss | mux2_1 | S | fall | 0.75-1 | on 0 | 4 |  | dlygate4sd3_1 met3_l600_w7 mux2_1 S fall |
| ss | mux2_1 | S | fall | 1-1.25 | on 0 | 5 |  | dlygate4sd3_1 met3_l700_w7 mux2_1 S fall |
| ss | mux2_1 | S | fall | 1.25-2 | on 0 | 7 |  | dlygate4sd3_1 met3_l600_w15 mux2_1 S fall |
| ss | mux2_1 | S | fall | 2-2.5 | on 0 | 2 |  | dlygate4sd3_1 met3_l2400_w3 mux2_1 S fall |
| ss | mux2_1 | S | fall | 2.75-3 | on 0 | 1 |  | dlygate4sd3_1 met3_l4000_w0p5 mux2_1 S fall |
| ss | mux2_1 | S | fall | 3-3.5 | on 0 | 1 |  | dlygate4sd3_1 met3_l3200_w3 mux2_1 S fall |
| ss | mux2_1 | S | fall | 3.5-4 | on 0 | 1 |  | dlygate4sd3_1 met3_l4000_w3 mux2_1 S fall |
| ss | mux2_1 | S | rise | 0.01-0.06 | on 0 | 5 |  | buf_8 met3_l150_w0p5 mux2_1 S rise |
| ss | mux2_1 | S | rise | 0.06-0.18 | on 0 | 34 |  | buf_8 met3_l150_w4 mux2_1 S rise |
| ss | mux2_1 | S | rise | 0.18-0.375 | on 0 | 27 |  | buf_8 met3_l300_w15 mux2_1 S rise |
| ss | mux2_1 | S | rise | 0.375-0.5 | on 0 | 13 |  | buf_8 met3_l600_w15 mux2_1 S rise |
| ss | mux2_1 | S | rise | 0.5-0.75 | on 0 | 11 |  | clkbuf_4 met3_l700_w7 mux2_1 S rise |
| ss | mux2_1 | S | rise | 0.75-1 | on 0 | 9 |  | clkbuf_4 met3_l600_w15 mux2_1 S rise |
| ss | mux2_1 | S | rise | 1-1.25 | on 0 | 5 |  | dlygate4sd3_1 met3_l300_w7 mux2_1 S rise |
| ss | mux2_1 | S | rise | 1.25-2 | on 0 | 11 |  | dlygate4sd3_1 met3_l300_w15 mux2_1 S rise |
| ss | mux2_1 | S | rise | 2-2.5 | on 0 | 4 |  | dlygate4sd3_1 met3_l700_w7 mux2_1 S rise |
| ss | mux2_1 | S | rise | 3-3.5 | on 0 | 2 |  | dlygate4sd3_1 met3_l600_w15 mux2_1 S rise |
| ss | mux2_1 | S | rise | 3.5-4 | on 0 | 2 |  | dlygate4sd3_1 met3_l700_w15 mux2_1 S rise |
| ss | mux2_1 | S | rise | 4.5-5 | on 0 | 1 |  | dlygate4sd3_1 met3_l3200_w0p5 mux2_1 S rise |
| ss | mux2_1 | S | rise | 5-6 | on 0 | 1 |  | dlygate4sd3_1 met3_l2400_w3 mux2_1 S rise |
| ss | mux2_1 | S | rise | 6-7 | on 0 | 2 |  | dlygate4sd3_1 met3_l3200_w3 mux2_1 S rise |
| ss | mux2_1 | S | rise | 8-9 | on 0 | 1 |  | dlygate4sd3_1 met3_l4000_w3 mux2_1 S rise |
| ff | a21oi_2 | A1 | fall | 0.01-0.03 | on 0 | 9 |  | buf_8 met3_l150_w0p5 a21oi_2 A1 fall |
| ff | a21oi_2 | A1 | fall | 0.03-0.06 | on 0 | 33 |  | buf_8 met3_l150_w15 a21oi_2 A1 fall |
| ff | a21oi_2 | A1 | fall | 0.06-0.09 | on 0 | 20 |  | buf_8 met3_l600_w15 a21oi_2 A1 fall |
| ff | a21oi_2 | A1 | fall | 0.09-0.12 | on 0 | 19 |  | clkbuf_4 met3_l300_w15 a21oi_2 A1 fall |
| ff | a21oi_2 | A1 | fall | 0.12-0.18 | on 0 | 14 |  | clkbuf_4 met3_l600_w15 a21oi_2 A1 fall |
| ff | a21oi_2 | A1 | fall | 0.18-0.25 | 0.32-0.65 (last) | 1 | yes | dlygate4sd3_1 met3_l803_w0p5 a21oi_2 A1 fall |
| ff | a21oi_2 | A1 | fall | 0.18-0.25 | on 0 | 11 |  | clkbuf_4 met3_l700_w15 a21oi_2 A1 fall |
| ff | a21oi_2 | A1 | fall | 0.25-0.375 | 0.32-0.65 (last) | 3 | yes | dlygate4sd3_1 met3_l803_w3 a21oi_2 A1 fall |
| ff | a21oi_2 | A1 | fall | 0.25-0.375 | on 0 | 5 |  | dlygate4sd3_1 met3_l600_w7 a21oi_2 A1 fall |
| ff | a21oi_2 | A1 | fall | 0.375-0.5 | 0.32-0.65 (last) | 1 | yes | dlygate4sd3_1 met3_l1600_w0p5 a21oi_2 A1 fall |
| ff | a21oi_2 | A1 | fall | 0.375-0.5 | on 0 | 3 |  | dlygate4sd3_1 met3_l600_w15 a21oi_2 A1 fall |
| ff | a21oi_2 | A1 | fall | 0.5-0.75 | 0.32-0.65 (last) | 2 | yes | dlygate4sd3_1 met3_l1600_w3 a21oi_2 A1 fall |
| ff | a21oi_2 | A1 | fall | 0.5-0.75 | on 0 | 2 |  | dlygate4sd3_1 met3_l700_w15 a21oi_2 A1 fall |
| ff | a21oi_2 | A1 | fall | 0.75-1 | 0.32-0.65 (last) | 3 | yes | dlygate4sd3_1 met3_l2400_w3 a21oi_2 A1 fall |
| ff | a21oi_2 | A1 | fall | 1-1.25 | 0.32-0.65 (last) | 1 | yes | dlygate4sd3_1 met3_l3200_w3 a21oi_2 A1 fall |
| ff | a21oi_2 | A1 | fall | 1.25-1.5 | 0.32-0.65 (last) | 1 | yes | dlygate4sd3_1 met3_l4000_w3 a21oi_2 A1 fall |
| ff | a21oi_2 | A1 | rise | 0.01-0.03 | on 0 | 6 |  | buf_8 met3_l150_w0p5 a21oi_2 A1 rise |
| ff | a21oi_2 | A1 | rise | 0.03-0.06 | on 0 | 18 |  | buf_8 met3_l150_w2 a21oi_2 A1 rise |
| ff | a21oi_2 | A1 | rise | 0.06-0.09 | on 0 | 17 |  | buf_8 met3_l300_w7 a21oi_2 A1 rise |
| ff | a21oi_2 | A1 | rise | 0.09-0.12 | on 0 | 11 |  | buf_8 met3_l300_w15 a21oi_2 A1 rise |
| ff | a21oi_2 | A1 | rise | 0.12-0.18 | on 0 | 15 |  | buf_8 met3_l600_w15 a21oi_2 A1 rise |
| ff | a21oi_2 | A1 | rise | 0.18-0.25 | on 0 | 13 |  | buf_8 met3_l700_w15 a21oi_2 A1 rise |
| ff | a21oi_2 | A1 | rise | 0.25-0.375 | on 0 | 11 |  | clkbuf_4 met3_l600_w15 a21oi_2 A1 rise |
| ff | a21oi_2 | A1 | rise | 0.375-0.5 | on 0 | 10 |  | clkbuf_4 met3_l700_w15 a21oi_2 A1 rise |
| ff | a21oi_2 | A1 | rise | 0.5-0.75 | 0.32-0.65 (last) | 1 | yes | dlygate4sd3_1 met3_l803_w0p5 a21oi_2 A1 rise |
| ff | a21oi_2 | A1 | rise | 0.5-0.75 | on 0 | 7 |  | dlygate4sd3_1 met3_l300_w15 a21oi_2 A1 rise |
| ff | a21oi_2 | A1 | rise | 0.75-1 | 0.32-0.65 (last) | 2 | yes | dlygate4sd3_1 met3_l803_w3 a21oi_2 A1 rise |
| ff | a21oi_2 | A1 | rise | 0.75-1 | on 0 | 5 |  | dlygate4sd3_1 met3_l600_w7 a21oi_2 A1 rise |
| ff | a21oi_2 | A1 | rise | 1-1.25 | 0.32-0.65 (last) | 2 | yes | dlygate4sd3_1 met3_l1000_w3 a21oi_2 A1 rise |
| ff | a21oi_2 | A1 | rise | 1-1.25 | on 0 | 1 |  | dlygate4sd3_1 met3_l700_w7 a21oi_2 A1 rise |
| ff | a21oi_2 | A1 | rise | 1.25-1.5 | on 0 | 1 |  | dlygate4sd3_1 met3_l600_w15 a21oi_2 A1 rise |
| ff | a21oi_2 | A1 | rise | 1.5-1.75 | 0.32-0.65 (last) | 1 | yes | dlygate4sd3_1 met3_l1600_w3 a21oi_2 A1 rise |
| ff | a21oi_2 | A1 | rise | 1.5-1.75 | on 0 | 1 |  | dlygate4sd3_1 met3_l700_w15 a21oi_2 A1 rise |
| ff | a21oi_2 | A1 | rise | 1.75-2 | 0.32-0.65 (last) | 1 | yes | dlygate4sd3_1 met3_l2400_w0p5 a21oi_2 A1 rise |
| ff | a21oi_2 | A1 | rise | 2.25-2.5 | 0.32-0.65 (last) | 2 | yes | dlygate4sd3_1 met3_l2400_w3 a21oi_2 A1 rise |
| ff | a21oi_2 | A1 | rise | 2.5-3 | 0.32-0.65 (last) | 1 | yes | dlygate4sd3_1 met3_l4000_w0p5 a21oi_2 A1 rise |
| ff | a21oi_2 | A1 | rise | 3-3.5 | 0.32-0.65 (last) | 1 | yes | dlygate4sd3_1 met3_l3200_w3 a21oi_2 A1 rise |
| ff | a21oi_2 | A1 | rise | 3.5-4 | 0.32-0.65 (last) | 1 | yes | dlygate4sd3_1 met3_l4000_w3 a21oi_2 A1 rise |
| ff | a21oi_2 | A2 | fall | 0.01-0.03 | on 0 | 9 |  | buf_8 met3_l150_w0p5 a21oi_2 A2 fall |
| ff | a21oi_2 | A2 | fall | 0.03-0.06 | on 0 | 33 |  | buf_8 met3_l150_w15 a21oi_2 A2 fall |
| ff | a21oi_2 | A2 | fall | 0.06-0.09 | on 0 | 20 |  | buf_8 met3_l600_w15 a21oi_2 A2 fall |
| ff | a21oi_2 | A2 | fall | 0.09-0.12 | on 0 | 19 |  | clkbuf_4 met3_l300_w15 a21oi_2 A2 fall |
| ff | a21oi_2 | A2 | fall | 0.12-0.18 | on 0 | 14 |  | clkbuf_4 met3_l600_w15 a21oi_2 A2 fall |
| ff | a21oi_2 | A2 | fall | 0.18-0.25 | on 0 | 11 |  | clkbuf_4 met3_l700_w15 a21oi_2 A2 fall |
| ff | a21oi_2 | A2 | fall | 0.25-0.375 | on 0 | 9 |  | dlygate4sd3_1 met3_l600_w4 a21oi_2 A2 fall |
| ff | a21oi_2 | A2 | fall | 0.375-0.5 | on 0 | 4 |  | dlygate4sd3_1 met3_l600_w15 a21oi_2 A2 fall |
| ff | a21oi_2 | A2 | fall | 0.5-0.75 | on 0 | 4 |  | dlygate4sd3_1 met3_l700_w15 a21oi_2 A2 fall |
| ff | a21oi_2 | A2 | fall | 0.75-1 | on 0 | 3 |  | dlygate4sd3_1 met3_l2400_w3 a21oi_2 A2 fall |
| ff | a21oi_2 | A2 | fall | 1-1.25 | on 0 | 1 |  | dlygate4sd3_1 met3_l3200_w3 a21oi_2 A2 fall |
| ff | a21oi_2 | A2 | fall | 1.25-1.5 | on 0 | 1 |  | dlygate4sd3_1 met3_l4000_w3 a21oi_2 A2 fall |
| ff | a21oi_2 | A2 | rise | 0.01-0.03 | on 0 | 6 |  | buf_8 met3_l150_w0p5 a21oi_2 A2 rise |
| ff | a21oi_2 | A2 | rise | 0.03-0.06 | on 0 | 18 |  | buf_8 met3_l150_w2 a21oi_2 A2 rise |
| ff | a21oi_2 | A2 | rise | 0.06-0.09 | on 0 | 17 |  | buf_8 met3_l300_w7 a21oi_2 A2 rise |
| ff | a21oi_2 | A2 | rise | 0.09-0.12 | on 0 | 11 |  | buf_8 met3_l300_w15 a21oi_2 A2 rise |
| ff | a21oi_2 | A2 | rise | 0.12-0.18 | on 0 | 14 |  | buf_8 met3_l600_w15 a21oi_2 A2 rise |
| ff | a21oi_2 | A2 | rise | 0.18-0.25 | on 0 | 14 |  | buf_8 met3_l700_w15 a21oi_2 A2 rise |
| ff | a21oi_2 | A2 | rise | 0.25-0.375 | on 0 | 11 |  | clkbuf_4 met3_l600_w15 a21oi_2 A2 rise |
| ff | a21oi_2 | A2 | rise | 0.375-0.5 | on 0 | 10 |  | clkbuf_4 met3_l700_w15 a21oi_2 A2 rise |
| ff | a21oi_2 | A2 | rise | 0.5-0.75 | on 0 | 8 |  | dlygate4sd3_1 met3_l300_w15 a21oi_2 A2 rise |
| ff | a21oi_2 | A2 | rise | 0.75-1 | on 0 | 7 |  | dlygate4sd3_1 met3_l600_w7 a21oi_2 A2 rise |
| ff | a21oi_2 | A2 | rise | 1-1.25 | on 0 | 3 |  | dlygate4sd3_1 met3_l700_w7 a21oi_2 A2 rise |
| ff | a21oi_2 | A2 | rise | 1.25-1.5 | on 0 | 1 |  | dlygate4sd3_1 met3_l600_w15 a21oi_2 A2 rise |
| ff | a21oi_2 | A2 | rise | 1.5-1.75 | on 0 | 2 |  | dlygate4sd3_1 met3_l700_w15 a21oi_2 A2 rise |
| ff | a21oi_2 | A2 | rise | 1.75-2 | on 0 | 1 |  | dlygate4sd3_1 met3_l2400_w0p5 a21oi_2 A2 rise |
| ff | a21oi_2 | A2 | rise | 2.25-2.5 | on 0 | 2 |  | dlygate4sd3_1 met3_l2400_w3 a21oi_2 A2 rise |
| ff | a21oi_2 | A2 | rise | 2.5-3 | on 0 | 1 |  | dlygate4sd3_1 met3_l4000_w0p5 a21oi_2 A2 rise |
| ff | a21oi_2 | A2 | rise | 3-3.5 | on 0 | 1 |  | dlygate4sd3_1 met3_l3200_w3 a21oi_2 A2 rise |
| ff | a21oi_2 | A2 | rise | 3.5-4 | on 0 | 1 |  | dlygate4sd3_1 met3_l4000_w3 a21oi_2 A2 rise |
| ff | a21oi_2 | B1 | fall | 0.01-0.03 | on 0 | 9 |  | buf_8 met3_l150_w0p5 a21oi_2 B1 fall |
| ff | a21oi_2 | B1 | fall | 0.03-0.06 | on 0 | 33 |  | buf_8 met3_l150_w15 a21oi_2 B1 fall |
| ff | a21oi_2 | B1 | fall | 0.06-0.09 | on 0 | 20 |  | buf_8 met3_l600_w15 a21oi_2 B1 fall |
| ff | a21oi_2 | B1 | fall | 0.09-0.12 | on 0 | 19 |  | clkbuf_4 met3_l300_w15 a21oi_2 B1 fall |
| ff | a21oi_2 | B1 | fall | 0.12-0.18 | on 0 | 14 |  | clkbuf_4 met3_l600_w15 a21oi_2 B1 fall |
| ff | a21oi_2 | B1 | fall | 0.18-0.25 | on 0 | 12 |  | clkbuf_4 met3_l700_w15 a21oi_2 B1 fall |
| ff | a21oi_2 | B1 | fall | 0.25-0.375 | on 0 | 8 |  | dlygate4sd3_1 met3_l600_w7 a21oi_2 B1 fall |
| ff | a21oi_2 | B1 | fall | 0.375-0.5 | on 0 | 4 |  | dlygate4sd3_1 met3_l600_w15 a21oi_2 B1 fall |
| ff | a21oi_2 | B1 | fall | 0.5-0.75 | on 0 | 4 |  | dlygate4sd3_1 met3_l700_w15 a21oi_2 B1 fall |
| ff | a21oi_2 | B1 | fall | 0.75-1 | on 0 | 3 |  | dlygate4sd3_1 met3_l2400_w3 a21oi_2 B1 fall |
| ff | a21oi_2 | B1 | fall | 1-1.25 | on 0 | 1 |  | dlygate4sd3_1 met3_l3200_w3 a21oi_2 B1 fall |
| ff | a21oi_2 | B1 | fall | 1.25-1.5 | on 0 | 1 |  | dlygate4sd3_1 met3_l4000_w3 a21oi_2 B1 fall |
| ff | a21oi_2 | B1 | rise | 0.01-0.03 | on 0 | 6 |  | buf_8 met3_l150_w0p5 a21oi_2 B1 rise |
| ff | a21oi_2 | B1 | rise | 0.03-0.06 | on 0 | 18 |  | buf_8 met3_l150_w2 a21oi_2 B1 rise |
| ff | a21oi_2 | B1 | rise | 0.06-0.09 | on 0 | 17 |  | buf_8 met3_l300_w7 a21oi_2 B1 rise |
| ff | a21oi_2 | B1 | rise | 0.09-0.12 | on 0 | 11 |  | buf_8 met3_l300_w15 a21oi_2 B1 rise |
| ff | a21oi_2 | B1 | rise | 0.12-0.18 | on 0 | 15 |  | buf_8 met3_l600_w15 a21oi_2 B1 rise |
| ff | a21oi_2 | B1 | rise | 0.18-0.25 | on 0 | 13 |  | buf_8 met3_l700_w15 a21oi_2 B1 rise |
| ff | a21oi_2 | B1 | rise | 0.25-0.375 | on 0 | 11 |  | clkbuf_4 met3_l600_w15 a21oi_2 B1 rise |
| ff | a21oi_2 | B1 | rise | 0.375-0.5 | on 0 | 10 |  | clkbuf_4 met3_l700_w15 a21oi_2 B1 rise |
| ff | a21oi_2 | B1 | rise | 0.5-0.75 | on 0 | 8 |  | dlygate4sd3_1 met3_l300_w15 a21oi_2 B1 rise |
| ff | a21oi_2 | B1 | rise | 0.75-1 | on 0 | 7 |  | dlygate4sd3_1 met3_l600_w7 a21oi_2 B1 rise |
| ff | a21oi_2 | B1 | rise | 1-1.25 | on 0 | 3 |  | dlygate4sd3_1 met3_l700_w7 a21oi_2 B1 rise |
| ff | a21oi_2 | B1 | rise | 1.25-1.5 | on 0 | 1 |  | dlygate4sd3_1 met3_l600_w15 a21oi_2 B1 rise |
| ff | a21oi_2 | B1 | rise | 1.5-1.75 | on 0 | 2 |  | dlygate4sd3_1 met3_l700_w15 a21oi_2 B1 rise |
| ff | a21oi_2 | B1 | rise | 1.75-2 | on 0 | 1 |  | dlygate4sd3_1 met3_l2400_w0p5 a21oi_2 B1 rise |
| ff | a21oi_2 | B1 | rise | 2.25-2.5 | on 0 | 2 |  | dlygate4sd3_1 met3_l2400_w3 a21oi_2 B1 rise |
| ff | a21oi_2 | B1 | rise | 2.5-3 | on 0 | 1 |  | dlygate4sd3_1 met3_l4000_w0p5 a21oi_2 B1 rise |
| ff | a21oi_2 | B1 | rise | 3-3.5 | on 0 | 1 |  | dlygate4sd3_1 met3_l3200_w3 a21oi_2 B1 rise |
| ff | a21oi_2 | B1 | rise | 3.5-4 | on 0 | 1 |  | dlygate4sd3_1 met3_l4000_w3 a21oi_2 B1 rise |
| ff | buf_8 | A | fall | on 0.06 | 0.01-0.02 | 14 |  | buf_8 met3_l150_w0p5 a21oi_2 A1 fall |
| ff | buf_8 | A | fall | on 0.06 | 0.02-0.03 | 20 |  | buf_8 met3_l150_w4 a21oi_2 A1 fall |
| ff | buf_8 | A | fall | on 0.06 | 0.03-0.06 | 45 |  | buf_8 met3_l150_w15 a21oi_2 A1 fall |
| ff | buf_8 | A | fall | on 0.06 | 0.06-0.11 | 73 |  | buf_8 met3_l300_w15 a21oi_2 A1 fall |
| ff | buf_8 | A | fall | on 0.06 | 0.11-0.16 | 16 |  | buf_8 met3_l600_w15 a21oi_2 A1 fall |
| ff | buf_8 | A | fall | on 0.06 | 0.16-0.32 | 42 |  | buf_8 met3_l700_w15 a21oi_2 A1 fall |
| ff | buf_8 | A | fall | on 0.06 | 0.32-0.65 | 14 |  | buf_8 met3_l3200_w3 a21oi_2 A1 fall |
| ff | buf_8 | A | rise | on 0.06 | 0.01-0.02 | 14 |  | buf_8 met3_l150_w0p5 a21oi_2 A1 rise |
| ff | buf_8 | A | rise | on 0.06 | 0.02-0.03 | 20 |  | buf_8 met3_l150_w4 a21oi_2 A1 rise |
| ff | buf_8 | A | rise | on 0.06 | 0.03-0.06 | 45 |  | buf_8 met3_l150_w15 a21oi_2 A1 rise |
| ff | buf_8 | A | rise | on 0.06 | 0.06-0.11 | 73 |  | buf_8 met3_l300_w15 a21oi_2 A1 rise |
| ff | buf_8 | A | rise | on 0.06 | 0.11-0.16 | 16 |  | buf_8 met3_l600_w15 a21oi_2 A1 rise |
| ff | buf_8 | A | rise | on 0.06 | 0.16-0.32 | 42 |  | buf_8 met3_l700_w15 a21oi_2 A1 rise |
| ff | buf_8 | A | rise | on 0.06 | 0.32-0.65 | 14 |  | buf_8 met3_l3200_w3 a21oi_2 A1 rise |
| ff | clkbuf_4 | A | fall | on 0.06 | 0.01-0.03 | 34 |  | clkbuf_4 met3_l150_w0p5 a21oi_2 A1 fall |
| ff | clkbuf_4 | A | fall | on 0.06 | 0.03-0.06 | 45 |  | clkbuf_4 met3_l150_w15 a21oi_2 A1 fall |
| ff | clkbuf_4 | A | fall | on 0.06 | 0.06-0.12 | 75 |  | clkbuf_4 met3_l300_w15 a21oi_2 A1 fall |
| ff | clkbuf_4 | A | fall | on 0.06 | 0.12-0.24 | 41 |  | clkbuf_4 met3_l600_w15 a21oi_2 A1 fall |
| ff | clkbuf_4 | A | fall | on 0.06 | 0.24-0.65 | 29 |  | clkbuf_4 met3_l2400_w3 a21oi_2 A1 fall |
| ff | clkbuf_4 | A | rise | on 0.06 | 0.01-0.03 | 34 |  | clkbuf_4 met3_l150_w0p5 a21oi_2 A1 rise |
| ff | clkbuf_4 | A | rise | on 0.06 | 0.03-0.06 | 45 |  | clkbuf_4 met3_l150_w15 a21oi_2 A1 rise |
| ff | clkbuf_4 | A | rise | on 0.06 | 0.06-0.12 | 75 |  | clkbuf_4 met3_l300_w15 a21oi_2 A1 rise |
| ff | clkbuf_4 | A | rise | on 0.06 | 0.12-0.24 | 35 |  | clkbuf_4 met3_l600_w15 a21oi_2 A1 rise |
| ff | clkbuf_4 | A | rise | on 0.06 | 0.24-0.65 | 35 |  | clkbuf_4 met3_l2400_w3 a21oi_2 A1 rise |
| ff | dlygate4sd3_1 | A | fall | on 0.06 | 0.0075-0.08 | 113 |  | dlygate4sd3_1 met3_l150_w0p5 a21oi_2 A1 fall |
| ff | dlygate4sd3_1 | A | fall | on 0.06 | 0.08-0.65 | 111 |  | dlygate4sd3_1 met3_l600_w7 a21oi_2 A1 fall |
| ff | dlygate4sd3_1 | A | rise | on 0.06 | 0.0075-0.08 | 113 |  | dlygate4sd3_1 met3_l150_w0p5 a21oi_2 A1 rise |
| ff | dlygate4sd3_1 | A | rise | on 0.06 | 0.08-0.65 | 111 |  | dlygate4sd3_1 met3_l600_w7 a21oi_2 A1 rise |
| ff | gpiov2 | PAD | fall | on 0.06 | 0.01-0.04 | 54 |  | gpiov2 met3_l150_w0p5 a21oi_2 A1 fall |
| ff | gpiov2 | PAD | fall | on 0.06 | 0.04-0.16 | 114 |  | gpiov2 met3_l300_w7 a21oi_2 A1 fall |
| ff | gpiov2 | PAD | fall | on 0.06 | 0.16-0.65 | 56 |  | gpiov2 met3_l700_w15 a21oi_2 A1 fall |
| ff | gpiov2 | PAD | rise | on 0.06 | 0.01-0.04 | 54 |  | gpiov2 met3_l150_w0p5 a21oi_2 A1 rise |
| ff | gpiov2 | PAD | rise | on 0.06 | 0.04-0.16 | 114 |  | gpiov2 met3_l300_w7 a21oi_2 A1 rise |
| ff | gpiov2 | PAD | rise | on 0.06 | 0.16-0.65 | 56 |  | gpiov2 met3_l700_w15 a21oi_2 A1 rise |
| ff | mux2_1 | A0 | fall | 0.01-0.06 | on 0 | 44 |  | buf_8 met3_l150_w0p5 mux2_1 A0 fall |
| ff | mux2_1 | A0 | fall | 0.06-0.18 | on 0 | 52 |  | buf_8 met3_l600_w15 mux2_1 A0 fall |
| ff | mux2_1 | A0 | fall | 0.18-0.375 | on 0 | 19 |  | clkbuf_4 met3_l700_w15 mux2_1 A0 fall |
| ff | mux2_1 | A0 | fall | 0.375-0.5 | on 0 | 6 |  | dlygate4sd3_1 met3_l600_w15 mux2_1 A0 fall |
| ff | mux2_1 | A0 | fall | 0.5-0.75 | on 0 | 2 |  | dlygate4sd3_1 met3_l1600_w3 mux2_1 A0 fall |
| ff | mux2_1 | A0 | fall | 0.75-1 | on 0 | 3 |  | dlygate4sd3_1 met3_l2400_w3 mux2_1 A0 fall |
| ff | mux2_1 | A0 | fall | 1-1.25 | on 0 | 1 |  | dlygate4sd3_1 met3_l3200_w3 mux2_1 A0 fall |
| ff | mux2_1 | A0 | fall | 1.25-2 | on 0 | 1 |  | dlygate4sd3_1 met3_l4000_w3 mux2_1 A0 fall |
| ff | mux2_1 | A0 | rise | 0.01-0.06 | on 0 | 26 |  | buf_8 met3_l150_w0p5 mux2_1 A0 rise |
| ff | mux2_1 | A0 | rise | 0.06-0.18 | on 0 | 43 |  | buf_8 met3_l300_w7 mux2_1 A0 rise |
| ff | mux2_1 | A0 | rise | 0.18-0.375 | on 0 | 24 |  | buf_8 met3_l700_w15 mux2_1 A0 rise |
| ff | mux2_1 | A0 | rise | 0.375-0.5 | on 0 | 8 |  | clkbuf_4 met3_l700_w15 mux2_1 A0 rise |
| ff | mux2_1 | A0 | rise | 0.5-0.75 | on 0 | 9 |  | dlygate4sd3_1 met3_l300_w15 mux2_1 A0 rise |
| ff | mux2_1 | A0 | rise | 0.75-1 | on 0 | 8 |  | dlygate4sd3_1 met3_l600_w7 mux2_1 A0 rise |
| ff | mux2_1 | A0 | rise | 1-1.25 | on 0 | 1 |  | dlygate4sd3_1 met3_l1600_w0p5 mux2_1 A0 rise |
| ff | mux2_1 | A0 | rise | 1.25-2 | on 0 | 4 |  | dlygate4sd3_1 met3_l600_w15 mux2_1 A0 rise |
| ff | mux2_1 | A0 | rise | 2-2.5 | on 0 | 2 |  | dlygate4sd3_1 met3_l2400_w3 mux2_1 A0 rise |
| ff | mux2_1 | A0 | rise | 2.75-3 | on 0 | 1 |  | dlygate4sd3_1 met3_l4000_w0p5 mux2_1 A0 rise |
| ff | mux2_1 | A0 | rise | 3-3.5 | on 0 | 1 |  | dlygate4sd3_1 met3_l3200_w3 mux2_1 A0 rise |
| ff | mux2_1 | A0 | rise | 3.5-4 | on 0 | 1 |  | dlygate4sd3_1 met3_l4000_w3 mux2_1 A0 rise |
| ff | mux2_1 | A1 | fall | 0.01-0.06 | on 0 | 44 |  | buf_8 met3_l150_w0p5 mux2_1 A1 fall |
| ff | mux2_1 | A1 | fall | 0.06-0.18 | on 0 | 52 |  | buf_8 met3_l600_w15 mux2_1 A1 fall |
| ff | mux2_1 | A1 | fall | 0.18-0.375 | on 0 | 19 |  | clkbuf_4 met3_l700_w15 mux2_1 A1 fall |
| ff | mux2_1 | A1 | fall | 0.375-0.5 | on 0 | 5 |  | dlygate4sd3_1 met3_l600_w15 mux2_1 A1 fall |
| ff | mux2_1 | A1 | fall | 0.5-0.75 | on 0 | 3 |  | dlygate4sd3_1 met3_l700_w15 mux2_1 A1 fall |
| ff | mux2_1 | A1 | fall | 0.75-1 | on 0 | 3 |  | dlygate4sd3_1 met3_l2400_w3 mux2_1 A1 fall |
| ff | mux2_1 | A1 | fall | 1-1.25 | on 0 | 1 |  | dlygate4sd3_1 met3_l3200_w3 mux2_1 A1 fall |
| ff | mux2_1 | A1 | fall | 1.25-2 | on 0 | 1 |  | dlygate4sd3_1 met3_l4000_w3 mux2_1 A1 fall |
| ff | mux2_1 | A1 | rise | 0.01-0.06 | on 0 | 26 |  | buf_8 met3_l150_w0p5 mux2_1 A1 rise |
| ff | mux2_1 | A1 | rise | 0.06-0.18 | on 0 | 43 |  | buf_8 met3_l300_w7 mux2_1 A1 rise |
| ff | mux2_1 | A1 | rise | 0.18-0.375 | on 0 | 24 |  | buf_8 met3_l700_w15 mux2_1 A1 rise |
| ff | mux2_1 | A1 | rise | 0.375-0.5 | on 0 | 8 |  | clkbuf_4 met3_l700_w15 mux2_1 A1 rise |
| ff | mux2_1 | A1 | rise | 0.5-0.75 | on 0 | 9 |  | dlygate4sd3_1 met3_l300_w15 mux2_1 A1 rise |
| ff | mux2_1 | A1 | rise | 0.75-1 | on 0 | 8 |  | dlygate4sd3_1 met3_l600_w7 mux2_1 A1 rise |
| ff | mux2_1 | A1 | rise | 1-1.25 | on 0 | 1 |  | dlygate4sd3_1 met3_l1600_w0p5 mux2_1 A1 rise |
| ff | mux2_1 | A1 | rise | 1.25-2 | on 0 | 4 |  | dlygate4sd3_1 met3_l600_w15 mux2_1 A1 rise |
| ff | mux2_1 | A1 | rise | 2-2.5 | on 0 | 2 |  | dlygate4sd3_1 met3_l2400_w3 mux2_1 A1 rise |
| ff | mux2_1 | A1 | rise | 2.75-3 | on 0 | 1 |  | dlygate4sd3_1 met3_l4000_w0p5 mux2_1 A1 rise |
| ff | mux2_1 | A1 | rise | 3-3.5 | on 0 | 1 |  | dlygate4sd3_1 met3_l3200_w3 mux2_1 A1 rise |
| ff | mux2_1 | A1 | rise | 3.5-4 | on 0 | 1 |  | dlygate4sd3_1 met3_l4000_w3 mux2_1 A1 rise |
| ff | mux2_1 | S | fall | 0.01-0.06 | on 0 | 42 |  | buf_8 met3_l150_w0p5 mux2_1 S fall |
| ff | mux2_1 | S | fall | 0.06-0.18 | on 0 | 53 |  | buf_8 met3_l600_w15 mux2_1 S fall |
| ff | mux2_1 | S | fall | 0.18-0.375 | on 0 | 20 |  | clkbuf_4 met3_l700_w15 mux2_1 S fall |
| ff | mux2_1 | S | fall | 0.375-0.5 | on 0 | 5 |  | dlygate4sd3_1 met3_l600_w15 mux2_1 S fall |
| ff | mux2_1 | S | fall | 0.5-0.75 | on 0 | 3 |  | dlygate4sd3_1 met3_l700_w15 mux2_1 S fall |
| ff | mux2_1 | S | fall | 0.75-1 | on 0 | 3 |  | dlygate4sd3_1 met3_l2400_w3 mux2_1 S fall |
| ff | mux2_1 | S | fall | 1-1.25 | on 0 | 1 |  | dlygate4sd3_1 met3_l3200_w3 mux2_1 S fall |
| ff | mux2_1 | S | fall | 1.25-2 | on 0 | 1 |  | dlygate4sd3_1 met3_l4000_w3 mux2_1 S fall |
| ff | mux2_1 | S | rise | 0.01-0.06 | on 0 | 24 |  | buf_8 met3_l150_w0p5 mux2_1 S rise |
| ff | mux2_1 | S | rise | 0.06-0.18 | on 0 | 43 |  | buf_8 met3_l300_w7 mux2_1 S rise |
| ff | mux2_1 | S | rise | 0.18-0.375 | on 0 | 25 |  | buf_8 met3_l700_w15 mux2_1 S rise |
| ff | mux2_1 | S | rise | 0.375-0.5 | on 0 | 9 |  | clkbuf_4 met3_l700_w15 mux2_1 S rise |
| ff | mux2_1 | S | rise | 0.5-0.75 | on 0 | 9 |  | dlygate4sd3_1 met3_l300_w15 mux2_1 S rise |
| ff | mux2_1 | S | rise | 0.75-1 | on 0 | 6 |  | dlygate4sd3_1 met3_l600_w7 mux2_1 S rise |
| ff | mux2_1 | S | rise | 1-1.25 | on 0 | 3 |  | dlygate4sd3_1 met3_l700_w7 mux2_1 S rise |
| ff | mux2_1 | S | rise | 1.25-2 | on 0 | 4 |  | dlygate4sd3_1 met3_l600_w15 mux2_1 S rise |
| ff | mux2_1 | S | rise | 2-2.5 | on 0 | 2 |  | dlygate4sd3_1 met3_l2400_w3 mux2_1 S rise |
| ff | mux2_1 | S | rise | 2.75-3 | on 0 | 1 |  | dlygate4sd3_1 met3_l4000_w0p5 mux2_1 S rise |
| ff | mux2_1 | S | rise | 3-3.5 | on 0 | 1 |  | dlygate4sd3_1 met3_l3200_w3 mux2_1 S rise |
| ff | mux2_1 | S | rise | 3.5-4 | on 0 | 1 |  | dlygate4sd3_1 met3_l4000_w3 mux2_1 S rise |

## Mapping

The mapping step (python3 -m ciwirefit.mapping) did not run on this build.

## Benchmark

The benchmark (tools/benchmark.py) was not run for this report.

## Stage times

Wall time of every step of the run `met3 whole sets` that made this build, started 2026-12-21 22:54 UTC with 4 usable cores, in the order the steps ended (a build's stages come before the step that holds them). This report was written 43.1 min after the run started.

| kind | name | seconds | command or selection |
|---|---|---|---|
| step | setup | 27.7 | tools/setup.sh |
| stage | draw | 0.1 | 4 workers, layers met3, corners tt ss ff, held-out met3_all (tests/cases/lines/met3_all.txt) |
| stage | extract | 23.1 | 4 workers, layers met3, corners tt ss ff, held-out met3_all (tests/cases/lines/met3_all.txt) |
| stage | densify | 0.1 | 4 workers, layers met3, corners tt ss ff, held-out met3_all (tests/cases/lines/met3_all.txt) |
| stage | measure | 0.5 | 4 workers, layers met3, corners tt ss ff, held-out met3_all (tests/cases/lines/met3_all.txt) |
| stage | deembed | 0.1 | 4 workers, layers met3, corners tt ss ff, held-out met3_all (tests/cases/lines/met3_all.txt) |
| stage | fit | 5.6 | 4 workers, layers met3, corners tt ss ff, held-out met3_all (tests/cases/lines/met3_all.txt) |
| stage | scale | 0.1 | 4 workers, layers met3, corners tt ss ff, held-out met3_all (tests/cases/lines/met3_all.txt) |
| step | build | 30.1 | python3 -m ciwirefit run --lines tests/cases/lines/met3_all.txt --corners tt ss ff --no-report |
| step | gpiov2 | 0.1 | python3 -m ciwirefit.gpiov2 build |
| step | extract | 1.3 | signoff extract signoff/pathcells.toml --to build/lib/extracted |
| stage | pathcells | 174.7 | tt ss ff |
| step | pathcells | 174.8 | python3 -m ciwirefit.pathcells build --corners tt ss ff |
| stage | padlib | 45.4 | tt ss ff |
| step | padlib | 45.5 | python3 -m ciwirefit.padlib build --corners tt ss ff |
| step | tables | 0.1 | python3 tools/signoff_tables.py --lines tests/cases/lines/met3_all.txt |
| step | signoff | 2307.1 | signoff run signoff/ciwirefit.toml -D heldout=met3_all |
| step | covers | 0.7 | python3 -m ciwirefit.pathcells covers |

