// Channel pulse check against S21

#include "channel_response.hpp"

#include <cstdio>
#include <exception>
#include <fstream>

int main(int argc, char** argv) {
    if (argc != 4 && argc != 5) {
        std::fprintf(stderr, "usage: chanpulse S21FILE SOURCEWAVE FARWAVE [PREDICTED]\n");
        return 2;
    }

    // Predict on the 0.5 ps grid that bounds the step of the pulse bench.
    const double step = 0.5e-12;

    try {
        // read inputs
        const channel::S21Table s21 = channel::read_s21(argv[1]);
        std::fprintf(stderr, "chanpulse: %zu S21 points, %g to %g Hz\n", s21.frequency().size(),
                     s21.frequency().front(), s21.frequency().back());
        const channel::Waveform source = channel::read_waveform(argv[2]);
        std::fprintf(stderr, "chanpulse: %zu source samples\n", source.time.size());
        const channel::Waveform far = channel::read_waveform(argv[3]);
        std::fprintf(stderr, "chanpulse: %zu far-end samples\n", far.time.size());

        // predict and compare
        std::fprintf(stderr, "chanpulse: predicting the far end on a %g ps grid\n", step * 1e12);
        const channel::Waveform predicted = channel::predict_far_end(s21, source, step);
        const channel::Comparison result = channel::compare(predicted, far);
        std::fprintf(stderr, "chanpulse: largest error %.3g mV at %.1f ps\n",
                     result.largest_error * 1e3, result.time_of_largest * 1e12);

        // write the prediction on request
        if (argc == 5) {
            std::ofstream out(argv[4]);
            if (!out) throw std::runtime_error(std::string(argv[4]) + ": cannot write");
            for (std::size_t i = 0; i < predicted.time.size(); ++i)
                out << predicted.time[i] << ' ' << predicted.value[i] << '\n';
            std::fprintf(stderr, "chanpulse: wrote %s\n", argv[4]);
        }

        std::printf("pulse_error_pct = %.3f\n", 100.0 * result.share);
        std::printf("pulse_peak_mv = %.2f\n", 1e3 * result.peak);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "chanpulse: %s\n", error.what());
        return 2;
    }
    return 0;
}
