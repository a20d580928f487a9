| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| chaotic state peak to peak in the last microsecond of the 5 us after the supply ramp, transistors | at least 100 | 1 | mV | fs_hot_high | 1 | 312.6 | missed |
| ring duty cycle at the sampler D pin, transistors | at least 49, at most 51 | 50.09 | % | ss_trim | 50.001 | 50.09 | met |
