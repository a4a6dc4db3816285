# adds EXTBlock and nSD over each rhigh body, in the cell that draws it, as the kit's PCell does
import sys, klayout.db as db
src, dst = sys.argv[1:3]
ly = db.Layout()
ly.read(src)
grow = int(round(0.61 / ly.dbu))
trim = int(round(0.02 / ly.dbu))
count = 0
for cell in ly.each_cell():
    shapes = lambda n: db.Region(cell.shapes(ly.layer(n, 0)))
    bodies = shapes(128)
    for box in [p.bbox() for p in shapes(28).interacting(bodies).merged().each()]:
        lengthwise = bodies.interacting(db.Region(box)).bbox()
        if lengthwise.height() > lengthwise.width():
            cell.shapes(ly.layer(111, 0)).insert(box.enlarged(0, grow))
            cell.shapes(ly.layer(7, 0)).insert(box.enlarged(-trim, grow))
        else:
            cell.shapes(ly.layer(111, 0)).insert(box.enlarged(grow, 0))
            cell.shapes(ly.layer(7, 0)).insert(box.enlarged(grow, -trim))
        count += 1
ly.write(dst)
print(f"{count} rhigh bodies given EXTBlock and nSD")
