"""Window detector sizes: the tau delay from the inverter delay tables."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gmid  # noqa: E402
import kit  # noqa: E402

TAU = 100e-12
# the sampler's own share of tau at tt, tau less the chain delay in benches/lockdet.sp
SAMPLER = 28e-12
WN, WP, LENGTH = 0.42, 0.84, 0.15


def chain(corner, stages):
    # every stage but the last drives one stage, the last drives the sampler's four clock gates
    first = gmid.delay(corner, WN, WP, LENGTH, 2)
    last = gmid.delay(corner, WN, WP, LENGTH, 4)
    return (stages - 1) * first + last


def main():
    per_stage = gmid.delay("tt", WN, WP, LENGTH, 2)
    stages = max(2, 2 * round((TAU - SAMPLER) / per_stage / 2))
    print(f"stage delay at tt {per_stage * 1e12:.1f} ps, {stages} stages of n {WN} / p {WP} um")
    for corner in kit.CORNERS:
        delay = chain(corner, stages)
        print(f"{corner}: chain {delay * 1e12:.0f} ps, tau about {(delay + SAMPLER) * 1e12:.0f} ps")


if __name__ == "__main__":
    main()
