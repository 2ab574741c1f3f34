"""python3 -m ondivra.block [--views DIR] [--block spine|mixed]: see ondivra/block/run.py."""
from ondivra import common
from ondivra.block import run

common.cli(run.main)
