import importlib
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import esd_geometry  # noqa: E402

# Each block's zap path is walked by the module that knows how its layout script draws it.
WALKERS = {
    "clamp_n": "esd_walk_waffle",
    "clamp_p": "esd_walk_waffle",
    "rail_clamp": "esd_walk_rail",
    "vssrf_clamp": "esd_walk_vssrf",
}


def main(arguments):
    if len(arguments) < 2:
        raise SystemExit("usage: esd_metal.py GDS_DIR BLOCK...")
    gds_dir = arguments[0]
    for block in arguments[1:]:
        if block not in WALKERS:
            raise ValueError(f"no walker for block {block}")
        cell = f"gimclamp_{block}"
        gds = esd_geometry.Gds(os.path.join(gds_dir, f"{cell}.gds"), cell)
        walker = importlib.import_module(WALKERS[block])
        try:
            segments = walker.walk(gds, block)
        except ValueError as error:
            raise ValueError(f"{block}: {error}") from error
        if not segments:
            raise ValueError(f"{block}: the walker found no segment")
        for segment in segments:
            print("segment", block, segment.name, segment.kind, segment.layer,
                  f"{segment.width:.4f}", f"{segment.length:.4f}", segment.count,
                  f"{segment.share:.6g}", f"{segment.rfactor:.6g}", segment.path)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except Exception as error:
        print(f"esd_metal: {error}", file=sys.stderr)
        sys.exit(1)
