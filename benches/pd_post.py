import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, fail, largest_difference, read_final_nodes

folder = os.environ.get("SIGNOFF_DIR", ".")
try:
    operation = read_final_nodes(os.path.join(folder, "pd_nodes_operation.txt"))
    power_up = read_final_nodes(os.path.join(folder, "pd_nodes_power_up.txt"))
    difference, node = largest_difference(operation, power_up)
except MeasureError as error:
    fail(str(error))
print(f"largest difference at {node}")
print(f"float_mv = {difference * 1e3:.2f}")
