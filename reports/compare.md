# rainv compare (spec/gm100u.toml): schematics at the nominal point, tuned at every corner and temperature (15 points), and over local mismatch (40 runs a point, seed 7: tt 27 C 1.800 V, ss -40 C tuned, ff 125 C tuned)

| row | limit | inv6 nominal | inv6 worst tuned | inv6 MC 3 sigma | nauta nominal | nauta worst tuned | nauta MC 3 sigma | diffpair nominal | diffpair worst tuned | diffpair MC 3 sigma | vpair nominal | vpair worst tuned | vpair MC 3 sigma |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| gmd_uS (binding) | >= 100 uS | 127.3 pass | 123.5 pass | 107.8 pass | 113.6 pass | 111.8 pass | 101.6 pass | 311.7 pass | 311.7 pass | 299.6 pass | 288.5 pass | 288.5 pass | 278.4 pass |
| idd_uA (binding) | <= 400 uA | 79.85 pass | 104.3 pass | 104.5 pass | 50.09 pass | 64.87 pass | 65.03 pass | 148.5 pass | 197.5 pass | 196.3 pass | 128.4 pass | 166.3 pass | 164.1 pass |
| cmrr_dB (binding) | >= 25 dB | 27.45 pass | 25.76 pass | 11.25 FAIL | -6.021 FAIL | -6.021 FAIL | -6.78 FAIL | 31.87 pass | 30.27 pass | 29.74 pass | 32.27 pass | 28.51 pass | 26.57 pass |
| a0_dB (binding) | >= 25 dB | 27.27 pass | 25.53 pass | 25.02 pass | 24.84 FAIL | 23.15 FAIL | -10.21 FAIL | 32.63 pass | 30.15 pass | 29.28 pass | 32.85 pass | 30 pass | 29.15 pass |
| thd_pct (binding) | <= 1 % | 0.1219 pass | 0.3909 pass | 0.6337 pass | 1.804 FAIL | 2.358 FAIL | nan FAIL | 0.2778 pass | 0.4165 pass | 0.5216 pass | 0.3313 pass | 0.5082 pass | 0.5873 pass |
| f1deg_MHz (binding) | >= 100 MHz | 119.4 pass | 113.3 pass | 70.69 FAIL | 82.4 FAIL | 79.22 FAIL | 72.68 FAIL | 157.9 pass | 154.1 pass | 111.5 pass | 147.3 pass | 143.5 pass | 106.9 pass |
| headroom_mV (binding) | >= 50 mV | 604.5 (XMN1) pass | 504.2 (XMN1) pass | 510.7 (XMN1) pass | 586.7 (XMN1) pass | 486.8 (XMN5) pass | 494.8 (XMN1) pass | 133.4 (XMB) pass | 101.3 (XMB) pass | 91.92 (XMB) pass | 136.1 (XMB) pass | 91.76 (XMF1) pass | 84.45 (XMB) pass |
| gmd_sigma_pct (binding) | <= 4 % | - | - | 3.321 pass | - | - | 2.508 pass | - | - | 0.8911 pass | - | - | 0.8311 pass |
| vocm_3s_mV (binding) | <= 80 mV | - | - | 78.32 pass | - | - | 0.7172 pass | - | - | 0.3444 pass | - | - | 0.1892 pass |
| noise_nV (stretch) | <= 85 nV/rtHz | 82.73 pass | 88.34 FAIL | - | 76.55 pass | 82.81 pass | - | 69.35 pass | 80.74 pass | - | 65.79 pass | 74.25 pass | - |
| psrr_dB (stretch) | >= 37 dB | 35.92 FAIL | 34.2 FAIL | - | 36.93 FAIL | 35.23 FAIL | - | 48.06 pass | 45.34 pass | - | 38.29 pass | 34.45 FAIL | - |
| gmd_tune_ratio (stretch) | >= 1.5 x | 5.829 pass | - | - | 6.573 pass | - | - | 2.376 pass | - | - | 6.746 pass | - | - |
| cm_open_mV (binding) | <= 50 mV | 2.619e-05 pass | 0.0001468 pass | 639 FAIL | 1.891e-06 pass | 9.574e-06 pass | 103.3 FAIL | 3.33e-06 pass | 0.0001133 pass | 37.2 pass | 6.519e-06 pass | 2.396e-05 pass | 134.6 FAIL |
| startup_us (binding) | <= 20 us | 0.9986 pass | 0.9988 pass | 1.028 pass | 0.9985 pass | 0.9986 pass | 40 FAIL | 1.01 pass | 1.052 pass | 1.058 pass | 1.06 pass | 1.112 pass | 1.274 pass |
| startup_ends_us (binding) | <= 200 us | 0.9989 pass | 0.9995 pass | 2.417 pass | 0.9986 pass | 0.9997 pass | 353.3 FAIL | 1.036 pass | 1.067 pass | 1.108 pass | 1.421 pass | 4.699 pass | 11.42 pass |
| cm_pm_deg (binding) | >= 45 deg | n/a | n/a | n/a | n/a | n/a | n/a | 90.73 pass | 89.06 pass | 78.8 pass | 88.63 pass | 86.88 pass | 78.58 pass |
| thd_in_pct (stretch) | <= 1 % | 1.244 FAIL | 2.38 FAIL | - | 2.699 FAIL | 4.199 FAIL | - | 8.414 FAIL | 13.21 FAIL | - | 9.237 FAIL | 14 FAIL | - |
| ihold_cm_pct (binding) | <= 0.1 % | 0 pass | 1.793e-07 pass | - | 3.404e-07 pass | 1.51e-06 pass | - | 0 pass | 4.329e-07 pass | - | 8.854e-08 pass | 4.196e-07 pass | - |
| tune_err_pct (binding) | <= 0.5 % | - | 3.059 FAIL | - | - | 1.619 FAIL | - | - | 0.008674 pass | - | - | 0.009375 pass | - |
| devices not held to headroom_mV | | XMDN1, XMDP1, XMDN2, XMDP2 (dummies: gate, drain and source on their rail, off) |  |  | none |  |  | XMU (MOS resistor: ref's pull-up, gate on vss, in triode at the hot end of the tuning by design) |  |  | XMU (MOS resistor: ref's pull-up, gate on vss, in triode at the hot end of the tuning by design) |  |  |
| supply current, nominal (uA) | | 79.85 |  |  | 50.09 |  |  | 148.5 |  |  | 128.4 |  |  |
| knob range used | | VDD 1.600-1.950 V |  |  | VDD 1.603-1.950 V |  |  | Iref 3.95-6.76 uA (nominal 5) |  |  | VDD 1.624-1.936 V |  |  |
| eligible (tuned by its supply, bias from its own pins) | | yes |  |  | yes |  |  | no: tuned by its knob 'ibias' (a reference current the bench feeds), not by its supply; the bench must feed its pin ibias, beside its supplies |  |  | yes |  |  |
| device area, sum of W L (um2: gates, MIM plates, resistors) | | 22.77 |  |  | 22.76 |  |  | 733.7 |  |  | 721.7 |  |  |
| binding rows failed | | cmrr_dB, f1deg_MHz, cm_open_mV, tune_err_pct |  |  | cmrr_dB, a0_dB, thd_pct, f1deg_MHz, cm_open_mV, startup_us, startup_ends_us, tune_err_pct |  |  | none |  |  | cm_open_mV |  |  |
| binding rows met | | 11 of 15 |  |  | 7 of 15 |  |  | 15 of 15 |  |  | 14 of 15 |  |  |
| worst margin (6 dB or x2 units) | | -11.780 at cm_open_mV MC 3 sigma |  |  | nan at thd_pct MC 3 sigma |  |  | +0.115 at f1deg_MHz MC 3 sigma |  |  | -1.691 at cm_open_mV MC 3 sigma |  |  |

**Winner: vpair.** Vpair meets 14 of 15 binding rows (the others: inv6 11, nauta 7, diffpair 15); its worst margin -1.691 at cm_open_mV MC 3 sigma. diffpair not eligible: tuned by its knob 'ibias' (a reference current the bench feeds), not by its supply; the bench must feed its pin ibias, beside its supplies.

Made by `rainv compare` on commit 6c3026b.
