"""ATE stub of the procedure's measure() and program()."""


class AteStub:
    """set_temperature(temp_c) must return only once the part is soaked, and read_vref() must
    average the chopped output over a whole number of clock periods."""

    def __init__(self, set_temperature, set_codes, read_vref, burn=None):
        self.set_temperature, self.set_codes, self.read_vref, self.burn = set_temperature, set_codes, read_vref, burn
        self.temp_c = None

    def measure(self, temp_c, level, slope):
        if self.temp_c != temp_c:
            self.set_temperature(temp_c)
            self.temp_c = temp_c
        self.set_codes(level, slope)
        return self.read_vref()

    def program(self, level, slope):
        self.set_codes(level, slope)
        if self.burn is not None:
            self.burn(level, slope)
