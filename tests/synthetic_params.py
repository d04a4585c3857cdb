"""Lines that every synthetic parameter file of the tests shares: linear tap and threshold DACs,
equal slicer offsets, the error slicers' switching levels, the records' EMF and the timing records."""

RECORD_SAMPLES = 6000  # 30 ns at 5 ps, as the block runs record
PULSE_EMF_VPPD = 0.8


def dac_and_timing_lines(tap_sign=1, pad_delay_ps=1000.0, deserialiser_ps=6250.0, offset=0.002):
    lines = []
    for summer in ("even", "odd"):
        for tap in (1, 2, 3):
            lines.append(f"tap {summer} {tap} " + " ".join(f"{-0.0025 * tap_sign * code:.6g}" for code in range(-31, 32)))
    for slicer in ("data_even", "data_odd", "error_even", "error_odd"):
        lines.append(f"threshold {slicer} " + " ".join(f"{0.004 * code:.6g}" for code in range(-127, 128)))
        lines.append(f"offset {slicer} {offset:g}")
    lines += ["aperture_ps 0", "tap_settle 1 1", "tap_settle 2 1", "tap_settle 3 1",
              "clock_path_even_ps 450", "clock_path_odd_ps 450", f"pad_delay_ps {pad_delay_ps:g}",
              f"deserialiser_ps {deserialiser_ps:g}", "summer_common_mode 1.4"]
    return lines + link_lines(offset)


def link_lines(offset=0.002, emf_vppd=PULSE_EMF_VPPD):
    """The records' EMF, and error slicers that switch at their table less the offset."""
    lines = [f"pulse_emf_vppd {emf_vppd:g}"]
    for slicer in ("error_even", "error_odd"):
        lines += [f"error_switching {slicer} {code} {0.004 * code - offset:.6g}" for code in (0, 20, 40, 60)]
    return lines
