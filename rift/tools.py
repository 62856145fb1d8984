import os
import shutil
import subprocess
from pathlib import Path


class ToolError(RuntimeError):
    pass


def require(name):
    path = shutil.which(name)
    if not path:
        raise ToolError(f"{name} not found on PATH")
    return path


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ToolError("PDK_ROOT is not set")
    pdk = Path(root) / os.environ.get("PDK", "sky130A")
    if not pdk.is_dir():
        raise ToolError(f"process kit {pdk} not found")
    return pdk


def run(command, cwd=None, timeout=600, env=None):
    require(command[0])
    try:
        done = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=timeout, env=env)
    except subprocess.TimeoutExpired:
        raise ToolError(f"{command[0]} timed out after {timeout} s") from None
    if done.returncode != 0:
        tail = "\n".join((done.stdout + done.stderr).strip().splitlines()[-15:])
        raise ToolError(f"{' '.join(map(str, command))} exited with {done.returncode}\n{tail}")
    return done
