# Main benches at the typical corner
import re
import subprocess
import sys
import tomllib


def row_conditions(config):
    """Collect, per bench, every 'at' value that the configuration's rows set."""
    with open(config, "rb") as handle:
        settings = tomllib.load(handle)
    rows = list(settings.get("spec", []))
    if "include" in settings:
        with open(settings["include"], "rb") as handle:
            rows += tomllib.load(handle).get("spec", [])

    conditions = {}
    for row in rows:
        bench = row["figure"].split(".")[0]
        for name, values in row.get("at", {}).items():
            values = values if isinstance(values, list) else [values]
            conditions.setdefault(bench, {}).setdefault(name, set()).update(values)
    return conditions


def run(config, bench, conditions):
    command = ["signoff", "sim", config, bench, "--corner", "tt", "--samples", "0"]
    for name, values in sorted(conditions.get(bench, {}).items()):
        command += ["--at", f"{name}={','.join(str(v) for v in sorted(values))}"]
    print(f"running {bench} at tt", file=sys.stderr, flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    lines = [line for line in result.stdout.splitlines() if line.startswith(bench + " ")]
    if result.returncode != 0 or not lines:
        sys.stderr.write(result.stdout + result.stderr)
        raise SystemExit(f"{bench}: no figures")
    return lines


def main():
    config, benches = sys.argv[1], sys.argv[2:]
    conditions = row_conditions(config)
    rows = []
    for bench in benches:
        for line in run(config, bench, conditions):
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
