* RC step for the raw reader: 1 V through 1 kOhm into 1 nF
V1 a 0 pulse(0 1 0 1p 1p 1 2)
R1 a b 1k
C1 b 0 1n
.tran 10n 3u 0 10n
.end
