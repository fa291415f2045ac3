import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


def build_patched_anstick(patch, folder):
    """anstick built from a copy of the sources with a planted patch applied."""
    copy = folder / "tree"
    copy.mkdir()
    for part in ["CMakeLists.txt", "src", "tests/unit", "tests/cli_errors.sh"]:
        source = ROOT / part
        target = copy / part
        target.parent.mkdir(parents=True, exist_ok=True)
        if source.is_dir():
            shutil.copytree(source, target)
        else:
            shutil.copy2(source, target)
    applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    build = copy / "build"
    for command in (["cmake", "-S", str(copy), "-B", str(build), "-DCMAKE_BUILD_TYPE=Release"],
                    ["cmake", "--build", str(build), "--target", "anstick", "-j", "4"]):
        made = subprocess.run(command, capture_output=True, text=True)
        assert made.returncode == 0, made.stdout[-2000:] + made.stderr[-2000:]
    return build / "anstick"
