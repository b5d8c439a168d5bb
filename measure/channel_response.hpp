// Channel pulse response from S21
#pragma once

#include <complex>
#include <string>
#include <vector>

namespace channel {

struct Waveform {
    std::vector<double> time;
    std::vector<double> value;
};

// S21 table with its magnitude and unwrapped phase, for interpolation
class S21Table {
public:
    S21Table(std::vector<double> frequency, std::vector<std::complex<double>> value);

    // Below the first entry the magnitude and phase run linearly to a real DC
    // value, whose magnitude is that of the first entry and whose phase is the
    // multiple of pi nearest to the first entry's phase. Above the last entry
    // the phase keeps the last group delay and the magnitude keeps the last
    // slope in dB per Hz, but never rises.
    std::complex<double> at(double frequency) const;

    const std::vector<double>& frequency() const { return frequency_; }
    const std::vector<std::complex<double>>& value() const { return value_; }

private:
    std::vector<double> frequency_;
    std::vector<std::complex<double>> value_;
    std::vector<double> magnitude_;
    std::vector<double> phase_;
};

struct Comparison {
    double largest_error = 0.0;
    double time_of_largest = 0.0;
    double peak = 0.0;
    double share = 0.0;
};

// Read a table of frequency, real and imaginary columns
S21Table read_s21(const std::string& path);

// Read time and value from the first two columns
Waveform read_waveform(const std::string& path);

// Resample onto a uniform grid by linear interpolation
Waveform resample(const Waveform& wave, double step);

// Far-end voltage across a matched load, from the open-circuit voltage of the
// matched source, so the transfer is S21 / 2
Waveform predict_far_end(const S21Table& s21, const Waveform& source, double step);

// Largest difference over the common span, as a share of the simulated peak
// (largest excursion from the first simulated sample)
Comparison compare(const Waveform& predicted, const Waveform& simulated);

}  // namespace channel
