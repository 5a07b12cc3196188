import os

from signal_measure import read_table, rejection_db, report


def measure(folder):
    signal = read_table(os.path.join(folder, "psrr_signal.dat"), ["frequency", "vod_re", "vod_im"], 1)
    supply = read_table(os.path.join(folder, "psrr_supply.dat"),
                        ["frequency", "vod_re", "vod_im", "voc_re", "voc_im"], 1)
    gain = complex(signal["vod_re"][0], signal["vod_im"][0])
    differential = complex(supply["vod_re"][0], supply["vod_im"][0])
    common = complex(supply["voc_re"][0], supply["voc_im"][0])

    # A symmetric netlist can return exactly zero differential ripple, and then the figure
    # stands on a 1e-12 V/V floor and says so.
    psrr, floored = rejection_db(gain, differential)
    if floored:
        print("note: differential supply response is exactly zero, psrr_db uses a 1e-12 V/V floor")
    psrr_cm, _ = rejection_db(gain, common)
    return [
        ("psrr_db", psrr),
        ("psrr_cm_db", psrr_cm),
        ("gain_1k", abs(gain)),
    ]


report(measure)
