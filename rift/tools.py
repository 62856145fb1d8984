import contextlib
import multiprocessing
import os
import shutil
import signal
import subprocess
import threading
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

# polls of a stopped process group before it is killed outright, and their spacing
STOP_POLLS = 50
POLL_SECONDS = 0.1


class ToolError(RuntimeError):
    pass


class Interrupted(KeyboardInterrupt):
    """SIGINT or SIGTERM reached the command; every child started through this module is ended."""

    def __init__(self, name):
        super().__init__(name)
        self.name = name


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


# children

# Each child runs in a session of its own, so that a Ctrl-C at the terminal reaches this process alone and
# the children are ended here, by process group, after the pool has been told to start no more.
_lock = threading.RLock()
_running = {}
_stopping = []


def _signal_group(pid, number):
    try:
        os.killpg(pid, number)
    except (ProcessLookupError, PermissionError):
        pass


def stop_children(reason="stopped"):
    """Starts no more children and ends those running: SIGTERM to each group, then SIGKILL."""
    with _lock:
        if not _stopping:
            _stopping.append(reason)
        groups = list(_running)
        # the caller's own children are reaped by the caller, once the exception reaches it
        waited = [pid for pid, owner in _running.items() if owner != threading.get_ident()]
    for pid in groups:
        _signal_group(pid, signal.SIGTERM)
    for _ in range(STOP_POLLS):
        with _lock:
            if not any(pid in _running for pid in waited):
                return
        time.sleep(POLL_SECONDS)
    for pid in waited:
        _signal_group(pid, signal.SIGKILL)


def stopping():
    return bool(_stopping)


def _start(command, **options):
    with _lock:
        if _stopping:
            raise Interrupted(_stopping[0])
        process = subprocess.Popen(command, start_new_session=True, **options)
        _running[process.pid] = threading.get_ident()
    return process


def _end(process):
    """Ends a child that its caller stopped waiting for, and reaps it."""
    _signal_group(process.pid, signal.SIGTERM)
    try:
        process.wait(timeout=STOP_POLLS * POLL_SECONDS)
    except subprocess.TimeoutExpired:
        _signal_group(process.pid, signal.SIGKILL)
        process.wait()


def run(command, cwd=None, timeout=600, env=None):
    require(command[0])
    process = _start(command, cwd=cwd, env=env, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    try:
        stdout, stderr = process.communicate(timeout=timeout)
    except subprocess.TimeoutExpired:
        _end(process)
        raise ToolError(f"{command[0]} timed out after {timeout} s") from None
    except BaseException:
        _end(process)
        raise
    finally:
        with _lock:
            _running.pop(process.pid, None)
    done = subprocess.CompletedProcess(command, process.returncode, stdout, stderr)
    if done.returncode != 0:
        if _stopping:
            raise Interrupted(_stopping[0])
        tail = "\n".join((done.stdout + done.stderr).strip().splitlines()[-15:])
        raise ToolError(f"{' '.join(map(str, command))} exited with {done.returncode}\n{tail}")
    return done


def run_logged(command, cwd, log, env=None, timeout=1200):
    """Runs command with its output in log (stdout, then stderr); returns the child's CPU seconds.
    Safe to call from several threads at once."""
    require(command[0])
    log = Path(log)
    errors = log.with_name(log.name + ".err")
    with open(log, "w") as out, open(errors, "w") as err:
        process = _start(command, cwd=cwd, env=env, stdout=out, stderr=err)
    expired = []

    def watchdog():
        expired.append(timeout)
        _signal_group(process.pid, signal.SIGKILL)

    timer = threading.Timer(timeout, watchdog)
    timer.start()
    try:
        _, status, usage = os.wait4(process.pid, 0)
    except BaseException:
        _end(process)
        raise
    finally:
        timer.cancel()
        with _lock:
            _running.pop(process.pid, None)
    process.returncode = os.waitstatus_to_exitcode(status)
    with open(log, "a") as out:
        out.write(errors.read_text())
    errors.unlink()
    if _stopping:
        raise Interrupted(_stopping[0])
    if expired:
        raise ToolError(f"{command[0]} timed out after {timeout} s in {cwd}")
    if process.returncode != 0:
        raise ToolError(f"{command[0]} exited with {process.returncode} in {cwd}; see {log}")
    return usage.ru_utime + usage.ru_stime


def start_piped(command, cwd, env=None, timeout=1200):
    """Starts an interactive child that reads commands on its standard input and answers on its output, with
    its errors joined to the output. It is registered as every child is, so that an interrupt ends it, and a
    watchdog kills it after timeout seconds. finish_piped reaps it."""
    require(command[0])
    process = _start(command, cwd=cwd, env=env, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                     stderr=subprocess.STDOUT, text=True, bufsize=1)
    process.folder, process.timeout, process.expired = cwd, timeout, False

    def watchdog():
        process.expired = True
        _signal_group(process.pid, signal.SIGKILL)

    process.watchdog = threading.Timer(timeout, watchdog)
    process.watchdog.start()
    return process


def finish_piped(process):
    """Closes the input of a child of start_piped, reaps it and returns its CPU seconds. A child that has not
    ended within STOP_POLLS polls of closing its input is ended."""
    process.watchdog.cancel()
    with contextlib.suppress(OSError):
        process.stdin.close()
    try:
        for _ in range(STOP_POLLS):
            pid, status, usage = os.wait4(process.pid, os.WNOHANG)
            if pid:
                break
            time.sleep(POLL_SECONDS)
        else:
            _signal_group(process.pid, signal.SIGKILL)
            _, status, usage = os.wait4(process.pid, 0)
    except BaseException:
        _end(process)
        raise
    finally:
        with _lock:
            _running.pop(process.pid, None)
        process.stdout.close()
    process.returncode = os.waitstatus_to_exitcode(status)
    if _stopping:
        raise Interrupted(_stopping[0])
    if process.expired:
        raise ToolError(f"{process.args[0]} timed out after {process.timeout} s in {process.folder}")
    return usage.ru_utime + usage.ru_stime


# signals

def _on_signal(number, frame):
    name = signal.Signals(number).name
    first = not _stopping
    stop_children(name)
    for child in multiprocessing.active_children():
        child.terminate()
    if first:
        raise Interrupted(name)


def catch_signals():
    """SIGINT and SIGTERM raise Interrupted in the main thread, once, after the children are ended.
    Returns the handlers they replace."""
    return {number: signal.signal(number, _on_signal) for number in (signal.SIGINT, signal.SIGTERM)}


def quiet_worker():
    """Initialiser of pool workers: the parent alone answers SIGINT, and ends them with SIGTERM."""
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    signal.signal(signal.SIGTERM, signal.SIG_DFL)


@contextlib.contextmanager
def workers(count):
    """A process pool, with a fresh worker for each task so that process_time holds that task alone. On any
    exception, an interrupt too, the tasks not started are cancelled and the workers ended."""
    pool = ProcessPoolExecutor(max_workers=max(1, count), max_tasks_per_child=1, initializer=quiet_worker)
    try:
        yield pool
    except BaseException:
        pool.shutdown(wait=False, cancel_futures=True)
        for child in multiprocessing.active_children():
            child.terminate()
        raise
    pool.shutdown(wait=True)
