# layout: a KLayout Cell does not keep its Layout

In the standalone klayout Python module, a Cell holds no reference to the Layout that owns it. A helper that created a Layout, returned only its top cell and let the Layout go out of scope failed at the next call with "Object has been destroyed already in Cell.layout".

layout/common.py keeps every layout that new_layout opens in a module list, so the block scripts can work with the top cell alone.
