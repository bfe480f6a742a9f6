import math

import numpy as np


# EQUATIONS


def open_circuit_voltage(stages, vin):
    return (stages + 1) * vin


def voltage_headroom(stages, vin, vout):
    return open_circuit_voltage(stages, vin) - vout


def transfer_drop(stages, vin, vout):
    return voltage_headroom(stages, vin, vout) / stages


def pump_current(stages, frequency, c_stage, vin, vout, branches=2):
    # eq. 3 solved for the current of one branch
    return branches * frequency * c_stage * transfer_drop(stages, vin, vout)


def stage_capacitance(stages, frequency, current, vin, vout, branches=2):
    # eq. 3 divided by N, the current shared by the branches
    return current / branches / frequency / transfer_drop(stages, vin, vout)


def pump_input_current(stages, load, vin, vout, bottom_plate):
    # eq. 1
    return load * ((stages + 1)
                   + bottom_plate * stages ** 2 * vin / voltage_headroom(stages, vin, vout))


def packet(stages, c_stage, c_out, vin, vout):
    return c_stage / c_out * transfer_drop(stages, vin, vout)


# NODE MODEL
# Each branch is a Dickson chain: node i (1 to N) sits on a stage capacitor whose
# bottom plate a driver swings between 0 and vin, and switch j joins node j to
# node j + 1, with node 0 the input and node N + 1 the output. In the deliver
# phase node N is lifted and passes charge to the output.


def lifted(stages, deliver):
    """Which of nodes 0 to N + 1 sit high in this phase."""
    parity = stages % 2 if deliver else 1 - stages % 2
    return [True] + [node % 2 == parity for node in range(1, stages + 1)] + [False]


def conducting(stages, deliver):
    high = lifted(stages, deliver)
    return [high[j] and not high[j + 1] for j in range(stages + 1)]


def shared_charge(high_side, low_side, c_high, c_low, completeness):
    """Charge that a switch moves between two capacitors, either may be infinite."""
    if math.isinf(c_high) and math.isinf(c_low):
        raise ValueError("a switch between two ideal sources")
    if math.isinf(c_high):
        series = c_low
    elif math.isinf(c_low):
        series = c_high
    else:
        series = c_high * c_low / (c_high + c_low)
    return completeness * series * (high_side - low_side)


class PumpBranch:
    def __init__(self, stages, c_stage):
        self.stages = stages
        self.c_stage = c_stage
        self.charge_voltage = np.zeros(stages)  # across each stage capacitor

    def node_voltages(self, deliver, vin, vout):
        high = lifted(self.stages, deliver)
        nodes = [vin]
        for node in range(1, self.stages + 1):
            nodes.append(self.charge_voltage[node - 1] + (vin if high[node] else 0.0))
        return np.array(nodes + [vout])

    def half_cycle(self, deliver, vin, vout, c_out, completeness):
        """Transfer charge in one phase; return the new vout and the charges moved."""
        nodes = self.node_voltages(deliver, vin, vout)
        capacitance = [math.inf] + [self.c_stage] * self.stages + [c_out]
        delivered = 0.0
        drawn = 0.0

        # Transfers of one phase never share a node
        for j, on in enumerate(conducting(self.stages, deliver)):
            if not on:
                continue
            charge = shared_charge(nodes[j], nodes[j + 1], capacitance[j],
                                   capacitance[j + 1], completeness)

            # The sending node is vin or sits on a driver lifted to vin
            drawn += charge
            if j > 0:
                self.charge_voltage[j - 1] -= charge / self.c_stage
            if j == self.stages:
                delivered += charge
                if not math.isinf(c_out):
                    vout += charge / c_out
            else:
                self.charge_voltage[j] += charge / self.c_stage

        return vout, delivered, drawn


def switch_voltages(nodes):
    """Voltage across each switch, positive from its sending to its receiving node."""
    return nodes[:-1] - nodes[1:]


# START-UP


def startup(stages, c_stage, c_out, vin, drain, completeness, level, frequency, periods):
    """Time from zero output to level, None if never reached, and the last vout."""
    branch_a = PumpBranch(stages, c_stage)
    branch_b = PumpBranch(stages, c_stage)
    half_period = 0.5 / frequency
    vout = 0.0

    for edge in range(2 * periods):
        rising = edge % 2 == 0
        vout, _, _ = branch_a.half_cycle(rising, vin, vout, c_out, completeness)
        vout, _, _ = branch_b.half_cycle(not rising, vin, vout, c_out, completeness)
        if vout >= level:
            return edge * half_period, vout

        # The load draws nothing once the output is at ground
        vout = max(vout - drain(vout) * half_period / c_out, 0.0)

    return None, vout


def least_completeness(stages, c_stage, c_out, vin, drain, level, frequency, deadline, steps=12):
    """Smallest transfer completeness that reaches level by the deadline, by bisection."""
    periods = math.ceil(deadline * frequency) + 1

    def meets(completeness):
        time, _ = startup(stages, c_stage, c_out, vin, drain, completeness, level, frequency, periods)
        return time is not None and time <= deadline

    if not meets(1.0):
        return None
    low, high = 0.0, 1.0
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if meets(middle):
            high = middle
        else:
            low = middle
    return high


# REGULATION


def held_output_run(stages, c_stage, vin, vout, frequency, periods):
    """Free-running pump on an output held at vout; peaks of the last period."""
    branch = PumpBranch(stages, c_stage)
    node_peak = np.zeros(stages + 2)
    forward_peak = np.zeros(stages + 1)
    off_peak = np.zeros(stages + 1)
    delivered = 0.0
    drawn = 0.0

    for period in range(periods):
        last = period == periods - 1
        for deliver in (True, False):
            nodes = branch.node_voltages(deliver, vin, vout)
            across = switch_voltages(nodes)
            on = np.array(conducting(stages, deliver))
            _, out, taken = branch.half_cycle(deliver, vin, vout, math.inf, 1.0)
            if last:
                node_peak = np.maximum(node_peak, nodes)
                forward_peak = np.maximum(forward_peak, np.where(on, across, 0.0))
                off_peak = np.maximum(off_peak, np.where(on, 0.0, np.abs(across)))
                delivered += out
                drawn += taken

    return {
        "node_peak": node_peak[1:stages + 1],
        "forward_peak": forward_peak,
        "off_peak": off_peak,
        "output_current": delivered * frequency,
        "input_current": drawn * frequency,
    }
