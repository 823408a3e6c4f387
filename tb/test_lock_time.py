import os

import cocotb

import plant
from test_logic import run_cold_start


@cocotb.test()
async def lock_time(dut):
    # the model's own tank may resonate at the reset code, which does not bear on the lock time
    figures = plant.load_figures(os.environ["LOGIC_FIGURES"], detector=False)
    await run_cold_start(dut, figures, figures.corner or "figures", moved=False)
