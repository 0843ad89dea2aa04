import argparse
import math
import sys

from .biquad import Biquad
from .capacitors import INT_BP, INT_LP, NetlistError, read_capacitors
from .design import CLOCK_HZ, HOLD_CLOCKS, OFFSET_V, TEST_PHASE, VREF_V
from .testloop import LoopState, frequency_spread, held_decisions, limit_cycle, worst_settling


REST = LoopState(0.0, 0.0, False)


def figure(name, value):
    print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model")
    parser.add_argument("--int-bp", default=INT_BP)
    parser.add_argument("--int-lp", default=INT_LP)
    parser.add_argument("--fs", type=float, default=CLOCK_HZ, help="clock frequency in Hz")
    parser.add_argument("--vref", type=float, default=VREF_V, help="VREFP - VREFN in V")
    parser.add_argument("--offset", type=float, default=OFFSET_V, help="comparator threshold in V")
    parser.add_argument("--tones", type=float, nargs=2, default=(2e3, 4e3), help="bench tones in Hz")
    parser.add_argument("--hold-clocks", type=int, default=HOLD_CLOCKS, help="CLK rises with HOLD high after TEST rises")
    parser.add_argument("--test-phase", type=int, choices=(1, 2), default=TEST_PHASE, help="phase in which TEST rises")
    parser.add_argument("--spread", action="store_true", help="also run the test loop over its spread")
    args = parser.parse_args(argv)

    try:
        caps = read_capacitors(args.int_bp, args.int_lp)
    except NetlistError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # NORMAL MODE
    normal = Biquad.from_capacitors(caps, args.fs)
    low, high = normal.gain_db(args.tones)
    figure("dc_gain_db", 20 * math.log10(normal.dc_gain()))
    figure("f0_hz", normal.f0())
    figure("q", normal.quality())
    figure("gain_2k_db", low)
    figure("gain_4k_db", high)
    figure("gain_step_db", high - low)

    # TEST MODE
    hold = held_decisions(args.hold_clocks, args.test_phase)
    test = Biquad.from_capacitors(caps, args.fs, test=True)
    figure("test_f0_hz", test.f0())
    figure("test_q", test.quality())
    try:
        cycle = limit_cycle(caps, args.vref, args.offset, start=REST, hold=hold)
    except RuntimeError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    figure("held_decisions", hold)
    figure("f_design_hz", cycle.frequency(args.fs))
    figure("mean_period_clocks", cycle.mean_period)
    print("period_pattern_clocks = " + " ".join(str(interval) for interval in cycle.pattern))
    figure("expected_code", cycle.expected_code)
    figure("code_min", cycle.codes[0])
    figure("code_max", cycle.codes[-1])
    figure("v1_amplitude_v", cycle.amplitude())
    figure("first_rise_clock", cycle.edges[0])
    if args.spread:
        try:
            low, high = frequency_spread(caps, args.vref, args.offset)
            settle = worst_settling(caps, args.vref, REST, hold=hold)
        except RuntimeError as error:
            print(f"error: spread: {error}", file=sys.stderr)
            return 1
        figure("spread_freq_low_pct", 100 * low)
        figure("spread_freq_high_pct", 100 * high)
        figure("settle_periods", settle)
    return 0


if __name__ == "__main__":
    sys.exit(main())
