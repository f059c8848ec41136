"""Phase-line coupling tests"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import coupling  # noqa: E402

PORTS = "VGP VGN OUT PI PIB fold_p fold_n VDD VSS"
CAPACITORS = """C0 PI fold_p 6.24f
C1 fold_n PI 0.56f
C2 PIB fold_p 0.12f
C3 PIB fold_n 0.10f
C4 pi_n fold_p 0.05f
C5 fold_n pi_n 0.05f
C6 pib_n fold_p 0.03f
C7 pib_n fold_n 0.03f
C8 OUT VGN 2.45e-15
C9 OUT VGP 0.057f
X0 pi_n PI VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X1 pib_n PIB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
"""


def netlist(path, body=CAPACITORS, cell="ia_ota"):
    path.write_text(f"* extracted\n.subckt {cell} {PORTS}\n{body}.ends\n")
    return ["--netlist", str(path)]


def test_known_couplings(tmp_path, capsys):
    assert coupling.main(netlist(tmp_path / "a.spice")) == 0
    printed = capsys.readouterr().out
    assert "pi_fold_p_ff = 6.2400" in printed
    assert "pi_fold_n_ff = 0.5600" in printed
    assert "pi_mismatch_pct = 91.03" in printed
    assert "out_vgn_ff = 2.4500" in printed
    assert "worst_mismatch_pct = 97.67" in printed


def test_capacitors_add_up_in_either_order(tmp_path, capsys):
    body = CAPACITORS + "C10 fold_n PI 0.28f\nC11 PI fold_n 0.28f\n"
    assert coupling.main(netlist(tmp_path / "a.spice", body)) == 0
    assert "pi_fold_n_ff = 1.1200" in capsys.readouterr().out


def test_mismatch_in_both_orders():
    assert abs(coupling.mismatch(1.0, 0.8) - 20.0) < 1e-9
    assert coupling.mismatch(1.0, 0.8) == coupling.mismatch(0.8, 1.0)
    assert coupling.mismatch(0.0, 0.0) == 0.0
    assert coupling.mismatch(0.0, 1e-18) == 100.0


def test_missing_net_fails(tmp_path):
    body = "\n".join(line for line in CAPACITORS.splitlines() if "pib_n" not in line) + "\n"
    assert coupling.main(netlist(tmp_path / "a.spice", body)) == 1


def test_missing_cell_fails(tmp_path):
    assert coupling.main(netlist(tmp_path / "a.spice", cell="other")) == 1


def test_missing_file_fails(tmp_path):
    assert coupling.main(["--netlist", str(tmp_path / "none.spice")]) == 1


def test_garbled_value_fails(tmp_path):
    assert coupling.main(netlist(tmp_path / "a.spice", CAPACITORS + "C12 PI fold_p lots\n")) == 1
