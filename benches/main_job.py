import concurrent.futures
import os
import subprocess
import sys
import tomllib

CONFIG = "signoff/begin_rail.toml"


# Two samples where a row asks for many: signoff sim takes 0 or at least 2, and 0 leaves
# such a row without a verdict line. Not a sign-off: only signoff run's last line signs off.
def run(bench):
    log = os.path.join("build", "main_job", f"{bench}.log")
    with open(log, "w") as out:
        code = subprocess.call(["signoff", "sim", CONFIG, bench, "--corner", "tt", "--samples", "2", "-j", "1"],
                               stdout=out, stderr=subprocess.STDOUT)
    return bench, code, open(log).read().splitlines(), log


def main():
    with open(CONFIG, "rb") as config:
        benches = [bench["name"] for bench in tomllib.load(config)["bench"]]
    os.makedirs(os.path.join("build", "main_job"), exist_ok=True)
    failed = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=os.cpu_count() or 1) as pool:
        for bench, code, lines, log in pool.map(run, benches):
            print(f"== {bench}")
            rows = [line for line in lines if line.startswith("row ")]
            print("\n".join(rows) if rows else f"(no row line; see {log})")
            if not rows or any(", not measured:" in row for row in rows):
                failed.append(bench)
                print(f"!! {bench} could not run (signoff sim exited with {code}); see {log}")
    if failed:
        print(f"main job: {len(failed)} bench(es) could not run: {' '.join(failed)}")
        return 1
    print(f"main job: {len(benches)} benches ran at tt (schematic leaves, ea extracted); not a sign-off")
    return 0


sys.exit(main())
