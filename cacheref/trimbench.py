import os, sys
for k, v in sorted(os.environ.items()):
    if k.startswith("SIGNOFF") or "SPICE" in k or k in ("PWD", "HOME", "OMP_NUM_THREADS"):
        print("#", k, v)
sys.exit(3)
