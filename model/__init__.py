"""Python model of inswing's output power and drain efficiency."""

import os

# The model multiplies thousands of 8 by 8 matrices; threaded BLAS only slows that down and
# takes cores from the simulations beside it.
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")
