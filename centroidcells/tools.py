import re
import subprocess
from pathlib import Path


def run_tool(command, folder, log_name, error, errors, timeout, environment=None):
    """Run a batch tool in its folder, keep its output as a log, and raise on a bad exit or log line."""
    try:
        done = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True,
                              timeout=timeout, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise error(f"{command[0]} is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise error(f"{command[0]} did not finish {log_name} within {timeout} s") from None
    output = done.stdout + done.stderr
    log = Path(folder) / log_name
    log.write_text(output)
    bad = [line for line in output.splitlines() if re.search(errors, line)]
    if done.returncode != 0 or bad:
        shown = "\n".join(bad[:10] or output.splitlines()[-20:])
        raise error(f"{command[0]} failed (exit {done.returncode}), see {log}:\n{shown}")
    return output
