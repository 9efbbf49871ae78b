# Bench module for the runner's test discovery

import cocotb


async def helper(dut):
    pass


@cocotb.test()
async def test_first(dut):
    pass


@cocotb.test
async def test_second(dut):
    pass


async def test_undecorated(dut):
    pass
