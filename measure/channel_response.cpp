// Channel pulse response from S21

#include "channel_response.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace channel {

namespace {

const double pi = 3.14159265358979323846;

using Row = std::vector<double>;

// Parse one number, the whole token or nothing
bool parse_number(const std::string& token, double& number) {
    const char* begin = token.c_str();
    char* end = nullptr;
    errno = 0;
    number = std::strtod(begin, &end);
    return end != begin && *end == '\0' && errno == 0 && std::isfinite(number);
}

std::vector<Row> read_table(const std::string& path, std::size_t minimum_columns) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error(path + ": cannot open");

    std::vector<Row> rows;
    std::string line;
    std::size_t line_number = 0;
    while (std::getline(in, line)) {
        ++line_number;
        const std::size_t first = line.find_first_not_of(" \t\r");
        if (first == std::string::npos || line[first] == '*' || line[first] == '#') continue;

        // split and parse every token
        std::istringstream fields(line);
        std::string token;
        Row row;
        while (fields >> token) {
            double number;
            if (!parse_number(token, number))
                throw std::runtime_error(path + ": line " + std::to_string(line_number) +
                                         ": not a number: '" + token + "'");
            row.push_back(number);
        }

        if (row.size() < minimum_columns)
            throw std::runtime_error(path + ": line " + std::to_string(line_number) + ": " +
                                     std::to_string(row.size()) + " columns, need " +
                                     std::to_string(minimum_columns));
        if (!rows.empty() && row.size() != rows.front().size())
            throw std::runtime_error(path + ": line " + std::to_string(line_number) +
                                     ": column count changes");
        if (!rows.empty() && row[0] < rows.back()[0])
            throw std::runtime_error(path + ": line " + std::to_string(line_number) +
                                     ": first column decreases");
        rows.push_back(row);
    }
    if (rows.size() < 2) throw std::runtime_error(path + ": fewer than two data lines");
    return rows;
}

double interpolate(const std::vector<double>& x, const std::vector<double>& y, double at) {
    if (at <= x.front()) return y.front();
    if (at >= x.back()) return y.back();
    const std::size_t upper = std::upper_bound(x.begin(), x.end(), at) - x.begin();
    const std::size_t lower = upper - 1;
    const double span = x[upper] - x[lower];
    if (span <= 0.0) return y[upper];
    return y[lower] + (y[upper] - y[lower]) * (at - x[lower]) / span;
}

// Radix-2 FFT in place, sign -1 forward and +1 inverse (unscaled)
void fft(std::vector<std::complex<double>>& data, int sign) {
    const std::size_t n = data.size();
    for (std::size_t i = 1, j = 0; i < n; ++i) {
        std::size_t bit = n >> 1;
        for (; j & bit; bit >>= 1) j ^= bit;
        j ^= bit;
        if (i < j) std::swap(data[i], data[j]);
    }
    for (std::size_t length = 2; length <= n; length <<= 1) {
        const double angle = sign * 2.0 * pi / static_cast<double>(length);
        const std::complex<double> root(std::cos(angle), std::sin(angle));
        for (std::size_t start = 0; start < n; start += length) {
            std::complex<double> twiddle(1.0, 0.0);
            for (std::size_t k = 0; k < length / 2; ++k) {
                const std::complex<double> even = data[start + k];
                const std::complex<double> odd = data[start + k + length / 2] * twiddle;
                data[start + k] = even + odd;
                data[start + k + length / 2] = even - odd;
                twiddle *= root;
            }
        }
    }
}

}  // namespace

S21Table::S21Table(std::vector<double> frequency, std::vector<std::complex<double>> value)
    : frequency_(std::move(frequency)), value_(std::move(value)) {
    if (frequency_.size() != value_.size() || frequency_.size() < 2)
        throw std::runtime_error("S21 table needs two or more points");
    if (frequency_.front() <= 0.0) throw std::runtime_error("S21 table must start above DC");
    for (std::size_t i = 1; i < frequency_.size(); ++i)
        if (frequency_[i] <= frequency_[i - 1])
            throw std::runtime_error("S21 frequencies must rise");

    // unwrap the phase
    for (std::size_t i = 0; i < value_.size(); ++i) {
        magnitude_.push_back(std::abs(value_[i]));
        double phase = std::arg(value_[i]);
        if (i > 0) {
            while (phase - phase_.back() > pi) phase -= 2.0 * pi;
            while (phase - phase_.back() < -pi) phase += 2.0 * pi;
        }
        phase_.push_back(phase);
    }
}

std::complex<double> S21Table::at(double frequency) const {
    frequency = std::fabs(frequency);
    double magnitude;
    double phase;
    if (frequency < frequency_.front()) {
        // run to a real DC value
        const double fraction = frequency / frequency_.front();
        const double dc_phase = pi * std::round(phase_.front() / pi);
        magnitude = magnitude_.front();
        phase = dc_phase + (phase_.front() - dc_phase) * fraction;
    } else if (frequency > frequency_.back()) {
        // extend the last delay and roll-off
        const std::size_t last = frequency_.size() - 1;
        const double span = frequency_[last] - frequency_[last - 1];
        const double delay_slope = (phase_[last] - phase_[last - 1]) / span;
        double db_slope = 0.0;
        if (magnitude_[last] > 0.0 && magnitude_[last - 1] > 0.0)
            db_slope = 20.0 * std::log10(magnitude_[last] / magnitude_[last - 1]) / span;
        db_slope = std::min(db_slope, 0.0);
        const double beyond = frequency - frequency_[last];
        magnitude = magnitude_[last] * std::pow(10.0, db_slope * beyond / 20.0);
        phase = phase_[last] + delay_slope * beyond;
    } else {
        magnitude = interpolate(frequency_, magnitude_, frequency);
        phase = interpolate(frequency_, phase_, frequency);
    }
    return std::polar(magnitude, phase);
}

S21Table read_s21(const std::string& path) {
    const std::vector<Row> rows = read_table(path, 3);
    std::vector<double> frequency;
    std::vector<std::complex<double>> value;
    for (const Row& row : rows) {
        frequency.push_back(row[0]);
        value.emplace_back(row[1], row[2]);
    }
    try {
        return S21Table(frequency, value);
    } catch (const std::runtime_error& error) {
        throw std::runtime_error(path + ": " + error.what());
    }
}

Waveform read_waveform(const std::string& path) {
    const std::vector<Row> rows = read_table(path, 2);
    Waveform wave;
    for (const Row& row : rows) {
        wave.time.push_back(row[0]);
        wave.value.push_back(row[1]);
    }
    if (wave.time.back() <= wave.time.front())
        throw std::runtime_error(path + ": waveform spans no time");
    return wave;
}

Waveform resample(const Waveform& wave, double step) {
    if (wave.time.size() < 2 || wave.time.size() != wave.value.size())
        throw std::runtime_error("waveform needs two or more samples");
    if (!(step > 0.0)) throw std::runtime_error("time step must be positive");
    const double start = wave.time.front();
    const std::size_t count =
        static_cast<std::size_t>(std::floor((wave.time.back() - start) / step + 1e-9)) + 1;
    Waveform uniform;
    for (std::size_t i = 0; i < count; ++i) {
        const double t = start + step * static_cast<double>(i);
        uniform.time.push_back(t);
        uniform.value.push_back(interpolate(wave.time, wave.value, t));
    }
    return uniform;
}

Waveform predict_far_end(const S21Table& s21, const Waveform& source, double step) {
    const Waveform input = resample(source, step);
    const std::size_t count = input.time.size();

    // Pad to at least twice the record so that the tail of the response does
    // not wrap onto its start.
    std::size_t size = 1;
    while (size < 2 * count) size <<= 1;

    // remove the starting level, which passes at the DC gain
    const double baseline = input.value.front();
    std::vector<std::complex<double>> spectrum(size, 0.0);
    for (std::size_t i = 0; i < count; ++i) spectrum[i] = input.value[i] - baseline;
    fft(spectrum, -1);

    // apply S21 / 2 with conjugate symmetry
    const double bin = 1.0 / (step * static_cast<double>(size));
    for (std::size_t k = 0; k <= size / 2; ++k) {
        std::complex<double> transfer = 0.5 * s21.at(bin * static_cast<double>(k));
        if (k == 0 || k == size / 2) transfer = transfer.real();
        spectrum[k] *= transfer;
        if (k != 0 && k != size / 2) spectrum[size - k] = std::conj(spectrum[k]);
    }
    fft(spectrum, +1);

    Waveform far;
    far.time = input.time;
    const double dc_gain = 0.5 * s21.at(0.0).real();
    for (std::size_t i = 0; i < count; ++i)
        far.value.push_back(spectrum[i].real() / static_cast<double>(size) + dc_gain * baseline);
    return far;
}

Comparison compare(const Waveform& predicted, const Waveform& simulated) {
    if (predicted.time.size() < 2 || simulated.time.size() < 2)
        throw std::runtime_error("comparison needs two or more samples in each waveform");
    const double start = std::max(predicted.time.front(), simulated.time.front());
    const double end = std::min(predicted.time.back(), simulated.time.back());
    if (end <= start) throw std::runtime_error("waveforms do not overlap in time");

    // scan the simulated samples inside the common span
    Comparison result;
    const double baseline = simulated.value.front();
    std::size_t used = 0;
    for (std::size_t i = 0; i < simulated.time.size(); ++i) {
        const double t = simulated.time[i];
        if (t < start || t > end) continue;
        ++used;
        const double error =
            std::fabs(interpolate(predicted.time, predicted.value, t) - simulated.value[i]);
        if (error > result.largest_error) {
            result.largest_error = error;
            result.time_of_largest = t;
        }
        result.peak = std::max(result.peak, std::fabs(simulated.value[i] - baseline));
    }
    if (used < 2) throw std::runtime_error("too few simulated samples in the common span");
    if (!(result.peak > 0.0)) throw std::runtime_error("simulated waveform has no pulse");
    result.share = result.largest_error / result.peak;
    return result;
}

}  // namespace channel
