import subprocess
import sys
import textwrap
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# libngspice keeps global state, so each case runs in a process of its own
SCRIPT = textwrap.dedent("""
    import sys
    from redvane.ngspice import Session, SimulationError
    session = Session()
    session.load("* divider\\n.param top=1\\nv1 a 0 {top}\\nr1 a b 1k\\nr2 b 0 1k\\n.end")
    try:
        session.command(sys.argv[1])
    except SimulationError as error:
        print("refused:", error)
        sys.exit(0)
    session.command("reset")
    session.run("op")
    print("b =", session.vector("v(b)")[0])
""")


def run(command):
    result = subprocess.run([sys.executable, "-c", SCRIPT, command], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def test_a_known_parameter_is_applied():
    assert "b = 1.5" in run("alterparam top=3")


def test_a_wrong_parameter_name_fails():
    assert "refused:" in run("alterparam topO=3")


def test_an_unknown_command_or_device_fails():
    assert "refused:" in run("frobnicate")
    assert "refused:" in run("alter vx dc=5")
