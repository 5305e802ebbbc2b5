# test cell for tests/lib_test.sh: a tie-high with no arc that leaks far above ngspice's current
# resolution (a 1 GOhm leak across the supply), so that resim's relative leakage tolerance, not
# its resolution floor, decides on it
cell t_leak kind tie style test drive 1
sites 2
pin HI output
function HI = 1
