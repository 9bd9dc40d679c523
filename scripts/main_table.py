# Main benches at the typical corner
import re
import subprocess
import sys

RANGES = {"loop": "0,1", "pd": "0,1", "oppoint": "0,1", "buffer": "0,1"}


def run(config, bench):
    command = ["signoff", "sim", config, bench, "--corner", "tt"]
    if bench in RANGES:
        command += ["--at", f"range_1n={RANGES[bench]}"]
    if bench == "pd":
        command += ["--at", "temp=85"]
    print(f"running {bench} at tt", file=sys.stderr, flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    lines = [line for line in result.stdout.splitlines() if line.startswith(bench + " ")]
    if result.returncode != 0 or not lines:
        sys.stderr.write(result.stdout + result.stderr)
        raise SystemExit(f"{bench}: no figures")
    return lines


def main():
    config, benches = sys.argv[1], sys.argv[2:]
    rows = []
    for bench in benches:
        for line in run(config, bench):
            where, _, figures = line.partition(": ")
            for name, value in re.findall(r"(\w+)=([-+0-9.eE]+)", figures):
                rows.append((where, name, value))

    # Print one markdown table
    print("| Run | Figure | Value |")
    print("|---|---|---|")
    for where, name, value in rows:
        print(f"| {where} | {name} | {value} |")


if __name__ == "__main__":
    main()
