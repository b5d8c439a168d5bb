// Channel response tests

#include "channel_response.hpp"
#include "check.hpp"

#include <cmath>
#include <complex>
#include <cstdio>
#include <functional>
#include <stdexcept>
#include <string>

namespace {

const double pi = 3.14159265358979323846;

void report(const std::string& name, bool ok, const std::string& detail) {
    std::printf("%s %s: %s\n", ok ? "PASS" : "FAIL", name.c_str(), detail.c_str());
    std::fflush(stdout);
    ok ? ++check::passed : ++check::failed;
}

// Single-pole channel between matched ports, S21 = 1 / (1 + j w tau)
const double tau = 100e-12;

channel::S21Table rc_table(const std::function<std::complex<double>(std::complex<double>)>& damage) {
    std::vector<double> frequency;
    std::vector<std::complex<double>> value;
    for (int i = 0; i <= 150; ++i) {
        const double f = 1e7 * std::pow(10.0, i / 50.0);
        frequency.push_back(f);
        value.push_back(damage(1.0 / std::complex<double>(1.0, 2.0 * pi * f * tau)));
    }
    return channel::S21Table(frequency, value);
}

// Response of the single pole to a unit ramp starting at zero
double ramp_response(double t) {
    return t <= 0.0 ? 0.0 : t - tau * (1.0 - std::exp(-t / tau));
}

// One UI pulse of 1 V with 50 ps edges, as a sum of four ramps
const double start = 0.5e-9;
const double edge = 50e-12;
const double flat = 950e-12;

double pulse(double t, const std::function<double(double)>& ramp) {
    const double fall = start + edge + flat;
    return (ramp(t - start) - ramp(t - start - edge) - ramp(t - fall) + ramp(t - fall - edge)) / edge;
}

channel::Waveform sampled(const std::function<double(double)>& shape) {
    channel::Waveform wave;
    for (int i = 0; i <= 8000; ++i) {
        const double t = i * 0.5e-12;
        wave.time.push_back(t);
        wave.value.push_back(shape(t));
    }
    return wave;
}

double share_for(const channel::S21Table& table) {
    const channel::Waveform source = sampled([](double t) { return pulse(t, [](double x) { return x > 0.0 ? x : 0.0; }); });
    const channel::Waveform far = sampled([](double t) { return 0.5 * pulse(t, ramp_response); });
    const channel::Waveform predicted = channel::predict_far_end(table, source, 0.5e-12);
    return channel::compare(predicted, far).share;
}

std::string percent(double share) {
    char text[64];
    std::snprintf(text, sizeof text, "%.4f %%", 100.0 * share);
    return text;
}

// Expect a throw whose message contains a given phrase
void expect_throw(const std::string& name, const std::function<void()>& action, const std::string& phrase) {
    try {
        action();
        report(name, false, "no exception");
    } catch (const std::runtime_error& error) {
        const std::string message = error.what();
        report(name, message.find(phrase) != std::string::npos, message);
    }
}

}  // namespace

int main(int argc, char** argv) {
    const std::string cases = argc > 1 ? argv[1] : "tests/cases/channel";

    // The single-pole prediction must land within 0.5% of the peak. A gain of
    // 2, a negated S21 or a conjugated S21 (time reversal) must miss by far more.
    const double bound = 0.005;
    const auto intact = [](std::complex<double> s) { return s; };
    const double good = share_for(rc_table(intact));
    report("single pole, analytic pulse response", good < bound, percent(good));

    const double doubled = share_for(rc_table([](std::complex<double> s) { return 2.0 * s; }));
    report("single pole, gain of 2 is caught", doubled > bound, percent(doubled));

    const double negated = share_for(rc_table([](std::complex<double> s) { return -s; }));
    report("single pole, negated S21 is caught", negated > bound, percent(negated));

    const double reversed = share_for(rc_table([](std::complex<double> s) { return std::conj(s); }));
    report("single pole, conjugated phase is caught", reversed > bound, percent(reversed));

    // check DC and extrapolation rules
    const channel::S21Table table = rc_table(intact);
    const std::complex<double> dc = table.at(0.0);
    report("DC value is real and equals the first magnitude",
           std::fabs(dc.imag()) < 1e-15 && std::fabs(dc.real() - std::abs(table.value().front())) < 1e-15,
           std::to_string(dc.real()));
    const channel::S21Table inverted = rc_table([](std::complex<double> s) { return -s; });
    report("DC value of an inverting table is negative", inverted.at(0.0).real() < -0.99,
           std::to_string(inverted.at(0.0).real()));
    const double above = std::abs(table.at(20e9));
    report("magnitude above the table keeps falling",
           above < std::abs(table.value().back()) && above > 0.0, std::to_string(above));

    // pick the worst difference in both orders
    channel::Waveform simulated = sampled([](double t) { return t > 1e-9 && t < 2e-9 ? 0.4 : 0.0; });
    channel::Waveform early_small = simulated;
    channel::Waveform early_large = simulated;
    early_small.value[1000] += 0.001;
    early_small.value[5000] -= 0.003;
    early_large.value[1000] -= 0.003;
    early_large.value[5000] += 0.001;
    const channel::Comparison first = channel::compare(early_small, simulated);
    const channel::Comparison second = channel::compare(early_large, simulated);
    report("worst difference late",
           std::fabs(first.largest_error - 0.003) < 1e-12 && std::fabs(first.time_of_largest - 2.5e-9) < 1e-15 &&
               std::fabs(first.share - 0.0075) < 1e-12,
           percent(first.share));
    report("worst difference early",
           std::fabs(second.largest_error - 0.003) < 1e-12 && std::fabs(second.time_of_largest - 0.5e-9) < 1e-15,
           percent(second.share));

    // read a table with comments and blank lines
    try {
        const channel::S21Table parsed = channel::read_s21(cases + "/s21_comments.txt");
        report("table with comments", parsed.frequency().size() == 3 &&
                   std::fabs(parsed.value()[2].imag() + 0.1) < 1e-15,
               std::to_string(parsed.frequency().size()) + " points");
    } catch (const std::runtime_error& error) {
        report("table with comments", false, error.what());
    }

    // reject missing and garbled inputs
    expect_throw("missing S21 file", [&] { channel::read_s21(cases + "/no_such_file.txt"); }, "cannot open");
    expect_throw("missing waveform file", [&] { channel::read_waveform(cases + "/no_such_file.txt"); }, "cannot open");
    expect_throw("garbled S21 line", [&] { channel::read_s21(cases + "/s21_garbled.txt"); }, "line 4");
    expect_throw("S21 with two columns", [&] { channel::read_s21(cases + "/s21_two_columns.txt"); }, "need 3");
    expect_throw("garbled waveform line", [&] { channel::read_waveform(cases + "/wave_garbled.txt"); }, "line 4");

    return check::summary();
}
