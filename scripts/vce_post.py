# ==============================================================================
# vce_post.py        Largest npn13G2 collector-emitter voltage of a run
# ==============================================================================
import glob
import os
import sys


def read_show(path):
    """Vce and name of every bipolar device in one 'show q' listing."""
    devices, vbe, vbc = [], [], []
    with open(path) as listing:
        for line in listing:
            words = line.split()
            if not words:
                continue
            if words[0] == "device":
                devices += words[1:]
            elif words[0] == "vbe":
                vbe += [float(word) for word in words[1:]]
            elif words[0] == "vbc":
                vbc += [float(word) for word in words[1:]]
    if not devices or len(devices) != len(vbe) or len(devices) != len(vbc):
        raise ValueError(f"{path}: {len(devices)} devices, {len(vbe)} vbe and {len(vbc)} vbc values")
    return [(e - c, device) for device, e, c in zip(devices, vbe, vbc)]


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    paths = sorted(glob.glob(os.path.join(folder, "vce_point_*.txt")))
    expected = int(sys.argv[1]) if len(sys.argv) > 1 else 0
    if not paths or len(paths) != expected:
        raise ValueError(f"{len(paths)} operating points found, {expected} expected")
    worst, where, counts = None, None, set()
    for path in paths:
        vce = read_show(path)
        counts.add(len(vce))
        value, device = max(vce)
        if worst is None or value > worst:
            worst, where = value, f"{device} in {os.path.basename(path)}"
    if len(counts) != 1:
        raise ValueError(f"the points list different numbers of devices: {sorted(counts)}")
    print(f"devices = {counts.pop()}")
    print(f"max_v = {worst:.4f}")
    print(f"worst device: {where}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"vce_post: {error}", file=sys.stderr)
        sys.exit(1)
