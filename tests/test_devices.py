from boltburst import devices, peaks, settle, wake


def test_every_hbt_once_by_block_and_position():
    assert len(devices.DEVICES) == len(set(devices.DEVICES)) == 8
    assert {name.split("_", 1)[0] for name in devices.DEVICES} == {"stage", "driver"}
    assert {name.split("_", 1)[1] for name in devices.DEVICES} == {"ce_p", "ce_n", "cb_p", "cb_n"}


def test_scripts_share_the_one_list():
    assert settle.DEVICES is peaks.DEVICES is wake.DEVICES is devices.DEVICES
