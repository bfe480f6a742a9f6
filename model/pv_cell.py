import math

BOLTZMANN = 1.380649e-23
ELECTRON_CHARGE = 1.602176634e-19
ZERO_CELSIUS = 273.15

# CELL
# A small silicon photovoltaic cell of about 2 mm2 in bright indoor light. These
# figures are assumed, not measured and not from a datasheet. The saturation
# current follows the usual diode law in temperature (XTI 3, band gap 1.11 eV).
SATURATION_CURRENT = 1e-11  # A at the reference temperature
IDEALITY = 1.5
PHOTOCURRENT = 30e-6  # A
REFERENCE_TEMPERATURE = 27.0  # C
BAND_GAP = 1.11  # eV
SATURATION_EXPONENT = 3.0


def thermal_voltage(temperature):
    return BOLTZMANN * (temperature + ZERO_CELSIUS) / ELECTRON_CHARGE


def saturation_current(temperature):
    ratio = (temperature + ZERO_CELSIUS) / (REFERENCE_TEMPERATURE + ZERO_CELSIUS)
    activation = BAND_GAP / (IDEALITY * thermal_voltage(temperature)) * (ratio - 1.0)
    return SATURATION_CURRENT * ratio ** (SATURATION_EXPONENT / IDEALITY) * math.exp(activation)


def diode_current(vin, temperature):
    # first term of eq. 2
    return saturation_current(temperature) * math.exp(vin / (IDEALITY * thermal_voltage(temperature)))


def photocurrent_needed(vin, temperature, pump_input):
    # eq. 2
    return diode_current(vin, temperature) + pump_input
