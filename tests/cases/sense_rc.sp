RC step for the session tests
.param resistance=1k
vstep input 0 pulse(0 1 0 1p 1p 10n 20n)
rseries input output {resistance}
cload output 0 1p
.end
