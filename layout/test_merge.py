"""test_merge.py -- merge.py on small netlists with known answers (run by flow.sh before its merge step)."""
import os
import subprocess
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))

SCHEMATIC = """.subckt amp A B Y VDD VSS
XM1 Y A n1 VSS sg13_lv_nmos w=3u l=1u ng=2
XM2 n1 B VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XM3 n1 B VSS VSS sg13_lv_nmos w=1u l=1u ng=1
XC1 Y A cap_cmim w=5e-6 l=5e-6
.ends
"""

# two fingers of M1, the second turned (its drain on n1), a shorted dummy, fingers of unequal width
PEX = """* SPICE3 file created from amp.ext - technology: ihp-sg13g2
.subckt amp VSS Y A B VDD
X0 Y A a_1# VSS sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=1.5u l=1u
X1 a_1# A Y VSS sg13_lv_nmos ad=5p pd=6u as=7p ps=8u w=1.5u l=1u
X2 VSS VSS VSS VSS sg13_lv_nmos ad=9p pd=9u as=9p ps=9u w=1.5u l=1u
X3 a_1# B VSS VSS sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=2u l=1u
X4 a_1# B VSS VSS sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=1u
X5 Y A cap_cmim l=5u w=5u
C0 Y A 2f
C1 a_1# VSS 1.5f **FLOATING
C2 a_7# VSS 0.5f
C3 A B 0
.ends
"""

NETGEN = """Circuits match uniquely.
Net class: count = 2; magic = 1 -- matching group
   a_1#                 (circuit 0) hash = 1
   n1                   (circuit 1) hash = 1
Device class: count = 2; magic = 2 -- matching group
   sg13_lv_nmos:M0      (circuit 0) hash = 2
   sg13_lv_nmos:M1      (circuit 1) hash = 2
Device class: count = 2; magic = 3 -- matching group
   sg13_lv_nmos:M1      (circuit 0) hash = 3
   sg13_lv_nmos:M2      (circuit 1) hash = 3
Device class: count = 2; magic = 4 -- matching group
   sg13_lv_nmos:M2      (circuit 0) hash = 4
   sg13_lv_nmos:M3      (circuit 1) hash = 4
"""

failed = 0


def check(name, ok, why):
    global failed
    print(("PASS " if ok else "FAIL ") + name + ("" if ok else ": " + why))
    failed += not ok


def run(folder, mode, pex=PEX, netgen=NETGEN, schematic=SCHEMATIC):
    files = {}
    for key, text in (("pex", pex), ("sch", schematic), ("ng", netgen)):
        files[key] = os.path.join(folder, key)
        with open(files[key], "w") as f:
            f.write(text)
    out = os.path.join(folder, "out")
    if os.path.exists(out):
        os.remove(out)
    args = [files["pex"], files["sch"]] + ([files["ng"]] if mode == "named" else []) + [out]
    done = subprocess.run([sys.executable, os.path.join(HERE, "merge.py"), mode, *args], capture_output=True, text=True)
    text = open(out).read() if os.path.exists(out) else ""
    return done.returncode, text, done.stderr


with tempfile.TemporaryDirectory() as folder:
    rc, text, err = run(folder, "named")
    lines = {line.split()[0]: line.split() for line in text.splitlines() if line and line[0] in "XCR"}
    m1 = lines.get("XM1", [])
    check("merge/ran", rc == 0, err)
    check("merge/ports", ".subckt amp A B Y VDD VSS" in text, "port order is not the schematic's")
    # fingers: w 3u, ng 2, the turned finger's as/ps counted as drain: ad 1+7, as 3+5, pd 2+8, ps 4+6
    check("merge/fingers", m1[1:6] == ["Y", "A", "n1", "VSS", "sg13_lv_nmos"] and
          {"w=3u", "ng=2", "ad=8p", "as=8p", "pd=10u", "ps=10u", "pre_layout=0"} <= set(m1), " ".join(m1))
    check("merge/unequal_fingers", "ng=1" in lines.get("XM2", []) and "w=1u" in lines.get("XM3", []),
          "fingers of 2u and 1u were merged")
    check("merge/dummy", sum(1 for k in lines if k.startswith("XM")) == 3, "the shorted dummy was kept")
    caps = {(*sorted(v[1:3]), v[3]) for k, v in lines.items() if k.startswith("C")}
    check("merge/capacitors", caps == {("A", "Y", "2e-15"), ("VSS", "n1", "1.5e-15"), ("VSS", "net_a_7", "5e-16")},
          f"capacitors lost, renamed wrong or a zero kept: {sorted(caps)}")
    check("merge/float", "Rfloat0" in lines and lines["Rfloat0"][1] == "net_a_7", "a net of capacitors only left floating")
    rc, _, err = run(folder, "named", pex=PEX.replace("w=2u", "w=2x"))
    check("merge/garbled", rc != 0 and "not a number" in err, "a garbled size passed")
    rc, _, err = run(folder, "named", pex=PEX.replace(" VDD\n", "\n"))
    check("merge/port", rc != 0 and "ports" in err, "a missing port passed")
    rc, _, err = run(folder, "named", pex=PEX.replace("X5 ", "R5 "))
    check("merge/unknown", rc != 0, "an unknown element passed")
    rc, _, err = run(folder, "named", netgen=NETGEN.replace("Circuits match uniquely.", "Netlists do not match."))
    check("merge/nomatch", rc != 0 and "no unique match" in err, "a failed match passed")
    rc, _, err = run(folder, "named", netgen=NETGEN.replace("count = 2; magic = 1", "count = 3; magic = 1"))
    check("merge/ambiguous", rc != 0, "an ambiguous net class passed")
    rc, _, err = run(folder, "named", netgen=NETGEN.rsplit("Device class", 1)[0])
    check("merge/unpaired", rc != 0 and "no MOS of the schematic" in err, "a device that netgen did not pair passed")
    rc, _, err = run(folder, "named", netgen="")
    check("merge/no_log", rc != 0, "an empty netgen log passed")
sys.exit(1 if failed else 0)
