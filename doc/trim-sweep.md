# Trim DAC sweep

The closed-loop offset was taken at every code of the trim DAC at three corners, on the extracted core with the bias as schematic (`make trim-sweep`). A higher code lowers the offset, so a step is the offset's fall from one code to the next. DNL and INL are in steps of the line through the two end codes. You can make this record again with `make trim-sweep`.

| Corner | Range below code 128 | Range above code 128 | Mean step | Least step | Largest step | Worst DNL | Worst INL | Monotonic |
|---|---|---|---|---|---|---|---|---|
| tt | 12.65 mV | 12.62 mV | 99.1 uV | 62.8 uV | 122.4 uV | -0.37 (code 127 to 128) | -0.61 (code 208) | yes |
| ff_cold | 11.84 mV | 11.81 mV | 92.7 uV | 58.7 uV | 115.5 uV | -0.37 (code 127 to 128) | -0.62 (code 208) | yes |
| ss_hot | 13.90 mV | 13.86 mV | 108.9 uV | 72.7 uV | 130.4 uV | -0.33 (code 127 to 128) | -0.59 (code 192) | yes |

Corners that miss a limit (range and largest step as the rows trim_range and trim_step, mean step from the plan):

- ss_hot: mean step 108.9 uV against the plan's 100 uV

![Trim DAC DNL and INL](plots/trim_sweep.png)
