import shutil
import subprocess

from conftest import ROOT

SCRIPT = ROOT / "tb" / "kenola_align_cosim.sh"


def test_logic_compiles_into_the_run_folder(tmp_path):
    result = subprocess.run(["sh", str(SCRIPT), str(ROOT)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "kenola_align.vvp").stat().st_size > 0


def test_failed_compile_leaves_no_vvp(tmp_path):
    root = tmp_path / "root"
    (root / "tb").mkdir(parents=True)
    (root / "rtl").mkdir()
    shutil.copy(ROOT / "tb" / "kenola_align_cosim.sv", root / "tb")
    (root / "rtl" / "kenola_align.sv").write_text(
        "module kenola_align (input logic clk, input logic rst_n, input logic [10:0] raw,\n"
        "                     output logic [5:0] d);\n"
        "    always_ff @(posedge clk) d <= raw[5:0]\n"
        "endmodule\n")
    run = tmp_path / "run"
    run.mkdir()
    (run / "kenola_align.vvp").write_text("earlier build\n")
    result = subprocess.run(["sh", str(SCRIPT), str(root)], cwd=run, capture_output=True, text=True)
    assert result.returncode != 0
    assert "did not compile" in result.stderr
    assert not (run / "kenola_align.vvp").exists()
