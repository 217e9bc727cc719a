import os

# one BLAS thread: the benches run side by side and count CPU time, and threaded BLAS spins on small fits
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")
