import os

import cocotb

import plant
from test_logic import run_cold_start


@cocotb.test()
async def lock_time(dut):
    figures = plant.load_figures(os.environ["LOGIC_FIGURES"], detector=False)
    await run_cold_start(dut, figures, figures.corner or "figures")
