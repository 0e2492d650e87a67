def pytest_configure(config):
    config.addinivalue_line("markers", "ngspice: runs the simulator (deselect with -m 'not ngspice')")
