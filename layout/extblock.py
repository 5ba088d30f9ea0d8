# Magic writes rppd without EXTBlock (111/0): draw it over each rppd's pSD, as the kit's PCell does
import sys
import klayout.db as db

gds = sys.argv[1]
ly = db.Layout()
ly.read(gds)
psd = ly.layer(14, 0)
ext = ly.layer(111, 0)
n = 0
for cell in ly.each_cell():
    if cell.name.startswith("rppd"):
        cell.shapes(ext).insert(cell.shapes(psd))
        n += 1
if n == 0:
    sys.exit(f"{gds}: no rppd cell")
ly.write(gds)
print(f"EXTBlock drawn in {n} rppd cell(s)")
