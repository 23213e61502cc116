* RC step whose measure asks for a level the output never reaches
V1 a 0 pulse(0 1 0 1p 1p 1 2)
R1 a b 1k
C1 b 0 1n
.tran 10n 3u 0 10n
.meas tran t_half when v(b)=0.5 cross=1
.meas tran t_twice when v(b)=2 cross=1
.end
