"""The kit's hvtp against tech/sky130A/template.tsv kit_hvtp_bot: the lowest hvtp of every
sky130_fd_sc_hd cell (tap, fill and logic alike) starts exactly kit_hvtp_bot above its VGND edge,
so our lvtn band keeps lvtn.9 from any kit neighbour (template_check in src/check).

  python3 tests/kit_hvtp.py KIT.gds VALUE_UM
Prints the cells with hvtp and the lowest bottom found; exit 1 unless that bottom equals VALUE_UM."""
import sys
import klayout.db as db

gds, want = sys.argv[1], round(float(sys.argv[2]) * 1000)
ly = db.Layout()
ly.read(gds)
hv = ly.find_layer(78, 44)
# NOGATE: a kit without hvtp is bad input, not a limit
if hv is None:
    print("KIT_HVTP: FAIL no hvtp (78/44) in " + gds)
    sys.exit(1)
low, n = None, 0
for c in ly.each_cell():
    if not c.name.startswith("sky130_fd_sc_hd__"):
        continue
    b = c.bbox_per_layer(hv)
    if b.empty():
        continue
    n += 1
    if low is None or b.bottom < low[0]:
        low = (b.bottom, c.name)
if not n:
    print("KIT_HVTP: FAIL no kit cell carries hvtp")
    sys.exit(1)
# GATE: kit_hvtp_bot -- the lowest hvtp bottom equals template.tsv kit_hvtp_bot exactly
ok = low[0] == want
print("KIT_HVTP: %s %d cells with hvtp, lowest bottom %.3f um (%s), kit_hvtp_bot %.3f" %
      ("PASS" if ok else "FAIL", n, low[0] / 1000, low[1], want / 1000))
sys.exit(0 if ok else 1)
