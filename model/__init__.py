import os

# one BLAS thread: at these matrix sizes more threads only spin, which multiplied the vector fit's CPU time by 20
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
