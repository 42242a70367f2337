import os

# one BLAS thread, because at these matrix sizes more threads only spin and made the vector fit cost 20 times the CPU
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
