"""Phase-domain model of the loop, fitted from the block benches."""

from model.errors import ModelError
from model.loop import Filter, Loop
from model.rows import bench_rows
