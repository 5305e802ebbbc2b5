# test cell for tests/lib_test.sh
cell t_noswitch kind inv style test drive 1
sites 2
pin A input
pin Y output
function Y = !A
