"""The model's equations on cases with known answers."""

import math

import numpy as np
import pytest

from limitpump import blocks, characterise, model

LOSSLESS = model.Board(source_ohm=50.0, lhalf=5e-6, qind=math.inf)
R_RECT = 10e3


def matched_network(board, r_load, codes=1):
    """A lossless L-section that matches r_load to the board's source at the carrier: the
    board's inductor, a shunt tank C_t across the antenna pins and a series C_s to the load."""
    x_l = model.OMEGA * 2 * board.lhalf
    y_ant = 1 / (board.source_ohm - 1j * x_l)
    z_load_sq = r_load / y_ant.real
    x_s = math.sqrt(z_load_sq - r_load ** 2)
    c_s = 1 / (model.OMEGA * x_s)
    c_t = (y_ant.imag - x_s / z_load_sq) / model.OMEGA
    y_s = 1j * model.OMEGA * c_s
    return model.Network(y11=[1j * model.OMEGA * c_t + y_s] * codes, y12=-y_s, y21=-y_s, y22=y_s, store=50e-12)


def flat_admittance(conductance):
    return model.Admittance(g=(conductance, 0.0, 0.0), c=(0.0, 0.0, 0.0), a0=0.5, i0=1e-5)


def ideal_stages(rout=1e3, drop=0.0):
    return [model.Stage(drop=drop, per_swing=0.0, rout=rout) for _ in range(2)]


def no_loads():
    zero = model.Curve(np.array([0.0, 3.0]), np.array([0.0, 0.0]))
    return model.Loads(limiter=zero, detector=zero, reverse=zero)


def params_for(stages=None, loads=None, board=LOSSLESS, conductance=1 / R_RECT):
    return model.Parameters(corner="test", code=0, network=matched_network(board, 1 / conductance),
                            admittance=flat_admittance(conductance), stages=stages or ideal_stages(),
                            loads=loads or no_loads(), board=board)


@pytest.mark.parametrize("pin_dbm", [-15.0, -12.0, 0.0])
def test_lossless_match_gives_sqrt_2pr(pin_dbm):
    params = params_for()
    power = model.available_power(pin_dbm)
    swing = model.swing_at(params, power, vout=0.0)
    # the differential peak across R takes all the available power
    assert 2 * swing == pytest.approx(math.sqrt(2 * power * R_RECT), rel=1e-5)


def test_double_power_raises_the_swing_by_root_two():
    params = params_for()
    low = model.swing_at(params, model.available_power(-12.0), 0.0)
    high = model.swing_at(params, 2 * model.available_power(-12.0), 0.0)
    assert high / low == pytest.approx(math.sqrt(2), rel=1e-5)


def test_available_power_and_source():
    assert model.available_power(0.0) == pytest.approx(1e-3)
    assert model.available_power(-12.0) == pytest.approx(63.0957e-6, rel=1e-5)
    # 50 Ohm matched: peak across the load is half the open-circuit peak
    vs = model.source_amplitude(1e-3, 50.0)
    assert (vs / 2) ** 2 / (2 * 50.0) == pytest.approx(1e-3)


def test_inductor_loss_is_omega_l_over_q():
    z = model.series_impedance(model.Board(source_ohm=50.0, lhalf=5e-6, qind=30.0))
    assert z.real == pytest.approx(50.0 + model.OMEGA * 10e-6 / 30)
    assert z.imag == pytest.approx(model.OMEGA * 10e-6)


def test_zero_drop_gives_twice_the_swing_a_stage():
    for count in (1, 2, 3):
        stages = [model.Stage(drop=0.0, per_swing=0.0, rout=5e3) for _ in range(count)]
        assert model.pump_output(stages, 0.4, 0.0) == pytest.approx(2 * count * 0.4)


def test_pump_current_inverts_the_output():
    stages = [model.Stage(drop=0.2, per_swing=0.1, rout=4e3), model.Stage(drop=0.25, per_swing=0.05, rout=3e3)]
    current = model.pump_current(stages, 0.5, 1.3)
    assert model.pump_output(stages, 0.5, current) == pytest.approx(1.3)
    assert current == pytest.approx((2 - 0.45 - 0.075 - 1.3) / 7e3)


def test_limiter_that_sinks_everything_holds_the_output():
    clamp = model.Curve(np.array([0.0, 1.5, 1.5001, 3.0]), np.array([0.0, 0.0, 1.0, 1.0]))
    zero = model.Curve(np.array([0.0, 3.0]), np.array([0.0, 0.0]))
    params = params_for(loads=model.Loads(limiter=clamp, detector=zero, reverse=zero))
    point = model.solve(params, 0.0, 1e6)
    assert 1.5 <= point.vout <= 1.5001


def test_load_current_adds_resistor_and_curves():
    limiter = model.Curve(np.array([0.0, 2.0]), np.array([0.0, 2e-6]))
    detector = model.Curve(np.array([0.0, 2.0]), np.array([0.0, 4e-7]))
    reverse = model.Curve(np.array([0.0, 2.0]), np.array([0.0, 2e-8]))
    loads = model.Loads(limiter=limiter, detector=detector, reverse=reverse)
    assert loads.current(1.0, 100e3) == pytest.approx(1e-5 + 1e-6 + 2e-7 + 1e-8)


def test_heavier_load_lowers_the_output_and_efficiency_is_dc_over_available():
    params = params_for(stages=ideal_stages(rout=20e3, drop=0.3))
    light = model.solve(params, -12.0, 1e6)
    heavy = model.solve(params, -12.0, 50e3)
    assert heavy.vout < light.vout
    assert heavy.current == pytest.approx(heavy.vout / 50e3)
    assert heavy.efficiency == pytest.approx(heavy.vout ** 2 / 50e3 / model.available_power(-12.0))
    # at the solution the pump's current meets the load's
    assert model.pump_current(params.stages, heavy.swing, heavy.vout) == pytest.approx(heavy.current, rel=1e-4)


def test_ripple_is_current_over_2fc():
    assert model.ripple(20e-6, 50e-12) == pytest.approx(20e-6 / (2 * 13.56e6 * 50e-12))


def test_output_sigma_scales_with_the_drop_spread():
    stages = [model.Stage(drop=0.3, per_swing=0.0, rout=20e3, sigma=0.01) for _ in range(2)]
    params = params_for(stages=stages)
    point = model.solve(params, -12.0, 100e3)
    doubled = [model.Stage(drop=0.3, per_swing=0.0, rout=20e3, sigma=0.02) for _ in range(2)]
    assert model.solve(params_for(stages=doubled), -12.0, 100e3).sigma == pytest.approx(2 * point.sigma, rel=1e-3)
    # a drop moves the output by at most itself: the swing can only help
    assert 0 < point.sigma <= math.sqrt(2) * 0.01


def synthetic_points(stages, admittance):
    points = []
    for amp in (0.45, 0.5, 0.55):
        for current in (10e-6, 20e-6):
            v1 = stages[0].step(amp, current)
            vout = v1 + stages[1].step(amp, current)
            y = admittance(amp, current)
            power = y.real * (2 * amp) ** 2 / 2
            points.append(blocks.CorePoint(pin_dbm=-12, vout=vout, code=3, amp=amp, current=current, limiter=0.0,
                                           v1=v1, power=power, admittance=y, servo=0.0))
    return points


def test_fits_recover_known_parameters():
    stages = [model.Stage(drop=0.1, per_swing=0.3, rout=4e3), model.Stage(drop=0.05, per_swing=0.4, rout=3e3)]
    admittance = model.Admittance(g=(7e-5, -1e-4, 2.0), c=(1.2e-12, 3e-12, 1e-8), a0=0.5, i0=15e-6)
    points = synthetic_points(stages, admittance)
    no_leak = model.Curve(np.array([0.0, 3.0]), np.array([0.0, 0.0]))
    for fitted, known in zip(model.fit_stages(points, no_leak), stages):
        assert (fitted.drop, fitted.per_swing, fitted.rout) == pytest.approx((known.drop, known.per_swing, known.rout))
    fitted = model.fit_admittance(points, no_leak)
    for amp, current in ((0.47, 12e-6), (0.52, 18e-6)):
        assert fitted(amp, current) == pytest.approx(admittance(amp, current))


def test_tune_code_picks_the_resonant_code():
    board = model.Board()
    base = matched_network(board, R_RECT)
    step = 1j * model.OMEGA * 0.5e-12
    # code 5 holds the matched tank; the others are off by whole steps
    y11 = [base.y11[0] + (code - 5) * step for code in range(8)]
    network = model.Network(y11=y11, y12=base.y12, y21=base.y21, y22=base.y22, store=base.store)
    assert characterise.tune_code(network, board, 1 / R_RECT) == 5


def test_fundamental_of_a_known_sine():
    time = np.linspace(0, 27 / 13.56e6, 20001)
    wave = 0.3 + 0.5 * np.sin(2 * np.pi * 13.56e6 * time + 0.4)
    phasor = blocks.fundamental(time, wave, time[0], time[-1])
    assert abs(phasor) == pytest.approx(0.5, rel=1e-4)


def test_detector_plateaus_end_where_each_level_does():
    ends = blocks.plateau_ends(blocks.detector_steps())
    assert len(ends) == len(blocks.DETECTOR_LEVELS)
    assert ends[0] == pytest.approx(blocks.DETECTOR_START_S)
    assert all(later - earlier > blocks.DETECTOR_HOLD_S * 0.99 for earlier, later in zip(ends, ends[1:]))


def test_onset_interpolates_the_one_microamp_point():
    curve = model.Curve(np.array([1.0, 1.1, 1.2, 1.3]), np.array([1e-8, 1e-7, 2e-6, 1e-4]))
    assert characterise.onset(curve) == pytest.approx(1.1 + 0.1 * (0.9 / 1.9))
    with pytest.raises(blocks.BlockError):
        characterise.onset(model.Curve(np.array([1.0, 1.1]), np.array([1e-9, 1e-8])))


def test_no_output_where_the_source_can_not_reach():
    params = params_for(stages=ideal_stages(rout=1e3, drop=5.0))
    with pytest.raises(model.ModelError):
        model.solve(params, -12.0, 100e3)
