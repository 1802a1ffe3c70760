import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import characterise  # noqa: E402
from virta import measure, model, trim  # noqa: E402

INSTANCES = 200
WORST_OF = 10
SEEDS = 6
# the sign-off runs many benches at once, so this bench keeps to two processes: the array-loaded
# hold run beside the slice runs, then two model processes
WORKERS = 2
INSTANCE_SEED = 20261221
DAC_CODES = (0, 1, 2, 4, 8)
RECORD = 4096
CYCLES = 1857
YIELD_LIMIT = 0.5


def block_runs(folder, corner):
    """Slice thresholds, hold and wake parameters at the search condition and at the corner."""
    conditions = list(dict.fromkeys([characterise.SEARCH, corner]))
    jobs = [(folder / "slice1", 1, conditions, DAC_CODES)]
    jobs += [(folder / f"slice{k}", k, conditions, (0, trim.TRIM_CODES - 1)) for k in characterise.SLICES[1:]]
    jobs += [(folder / f"seed{seed}", 1, conditions, (7, 8), seed) for seed in range(1, SEEDS + 1)]
    with ThreadPoolExecutor(1) as pool:
        hold = pool.submit(characterise.hold_run, folder / "hold")
        slices, _ = characterise.run_slices(jobs, 1)
        wake = characterise.wake_run(folder / "wake")
        return conditions, slices, hold.result(), wake


def dac(found, condition):
    """Slice 1's offset and bit weights at one condition, by superposition of its single-bit codes."""
    vdd, temp = condition
    zero = found[(vdd, temp, 0)]
    weights = np.array([(zero - found[(vdd, temp, 1 << b)]) / 2 for b in range(trim.TRIM_BITS)])
    return zero - weights.sum(), weights


class Characterisation:
    """The nominal comparator at each condition and the mismatch that the seeded slices show."""

    def __init__(self, conditions, slices):
        nominal, ends, seeds = slices[0], slices[1:len(characterise.SLICES)], slices[len(characterise.SLICES):]
        self.offsets, self.weights, self.units = {}, {}, {}
        spread = {}
        for condition in conditions:
            vdd, temp = condition
            offset, weights = dac(nominal, condition)
            span = [nominal[(vdd, temp, 0)] - (offset - model.correction(15, weights))]
            centres = [offset]
            for found in ends:
                low, high = found[(vdd, temp, 0)], found[(vdd, temp, trim.TRIM_CODES - 1)]
                centres.append((low + high) / 2)
                span.append(low - high)
            scale = characterise.ladder_profile(np.array(span) / span[0])
            self.offsets[condition] = characterise.ladder_profile(centres)
            self.weights[condition] = scale[:, None] * weights[None, :]
            self.units[condition] = weights.sum() / (trim.TRIM_CODES - 1)

            # each seed's offset is the mean of its thresholds at codes 7 and 8, less the nominal one
            middle = (model.correction(7, weights) + model.correction(8, weights)) / 2
            spread[condition] = (
                np.array([(found[(vdd, temp, 7)] + found[(vdd, temp, 8)]) / 2 + middle - offset for found in seeds]),
                np.array([found[(vdd, temp, 7)] - found[(vdd, temp, 8)] for found in seeds]),
            )

        search, use = conditions[0], conditions[-1]
        self.sigma_search = float(np.std(spread[search][0], ddof=1))
        self.sigma_use = float(np.std(spread[use][0], ddof=1))
        self.correlation = 1.0 if search == use else float(np.clip(np.corrcoef(spread[search][0], spread[use][0])[0, 1], -1, 1))
        # the carry step is the difference of 8 unit fingers and 7, so its spread is that of 15
        carry = spread[use][1]
        self.finger_sigma = float(np.std(carry, ddof=1) / np.mean(carry) / np.sqrt(15))
        self.search, self.use = search, use

    def instances(self, count, seed, hold, wake):
        """Pairs of model converters, at the search condition and at the corner, with their own mismatch."""
        rng = np.random.default_rng(seed)
        shape = (count, model.COMPARATORS)
        first, second = rng.standard_normal(shape), rng.standard_normal(shape)
        errors = rng.standard_normal(shape + (trim.TRIM_BITS,)) * self.finger_sigma / np.sqrt(2.0 ** np.arange(trim.TRIM_BITS))
        at_use = self.correlation * first + np.sqrt(1 - self.correlation**2) * second
        wake_delay, standby_share = wake
        pairs = []
        for i in range(count):
            search = model.Converter(self.offsets[self.search] + self.sigma_search * first[i],
                                     self.weights[self.search] * (1 + errors[i]),
                                     wake_delay=wake_delay, standby_share=standby_share)
            use = model.Converter(self.offsets[self.use] + self.sigma_use * at_use[i],
                                  self.weights[self.use] * (1 + errors[i]),
                                  hold_gain=hold.gain, sampling_delay=hold.delay, hold_offset=hold.offset,
                                  wake_delay=wake_delay, standby_share=standby_share)
            pairs.append((search, use))
        return pairs


def in_chunks(runs, function, items):
    """Run function(model, share) on equal shares of items, one model process for each share."""
    shares = [share for share in np.array_split(np.arange(len(items)), len(runs)) if share.size]
    with ThreadPoolExecutor(len(shares)) as pool:
        return list(pool.map(lambda i: function(runs[i], [items[j] for j in shares[i]]), range(len(shares))))


def cpu_seconds():
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + children.ru_utime


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = (float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))
    conditions, slices, hold, wake = block_runs(folder, corner)
    found = Characterisation(conditions, slices)
    print(f"block_cpu_s = {cpu_seconds():.1f}")
    print(f"hold_gain = {hold.gain:.5f}")
    print(f"sampling_delay_ps = {hold.delay * 1e12:.2f}")
    print(f"wake_delay_ns = {wake[0] * 1e9:.4f}")
    print(f"standby_share = {wake[1]:.4f}")
    print(f"offset_sigma_search_mv = {found.sigma_search * 1e3:.4f}")
    print(f"offset_sigma_use_mv = {found.sigma_use * 1e3:.4f}")
    print(f"offset_correlation = {found.correlation:.4f}")
    print(f"unit_finger_sigma_pct = {found.finger_sigma * 100:.3f}")
    print(f"unit_search_mv = {found.units[found.search] * 1e3:.4f}")
    print(f"unit_use_mv = {found.units[found.use] * 1e3:.4f}")

    pairs = found.instances(INSTANCES, INSTANCE_SEED, hold, wake)
    searched = [search for search, _ in pairs]
    used = [use for _, use in pairs]
    runs = [model.Model(folder / f"model{i + 1}") for i in range(WORKERS)]

    # production search at 1.2 V and 27 C, then the transfer curves at the corner
    codes = np.concatenate(in_chunks(runs, model.search, searched))
    untrimmed = np.full_like(codes, model.DEFAULT_CODE)
    levels = model.ramp(measure.LSB / 16)

    def curves(run, items):
        return list(model.transitions(run, [use for use, _ in items], [own for _, own in items], levels))

    trimmed_levels = sum(in_chunks(runs, curves, list(zip(used, codes))), [])
    untrimmed_levels = sum(in_chunks(runs, curves, list(zip(used, untrimmed))), [])
    trimmed_inl = np.array([measure.inl_lsb(found_levels) for found_levels in trimmed_levels])
    untrimmed_inl = np.array([measure.inl_lsb(found_levels) for found_levels in untrimmed_levels])
    residual = np.array([use.thresholds(own) - measure.THRESHOLDS for use, own in zip(used, codes)])
    before = np.array([use.thresholds(own) - measure.THRESHOLDS for use, own in zip(used, untrimmed)])

    # coherent records at the converter bench's amplitude and phase
    frequency = CYCLES / RECORD * 50e6

    def spectra(run, items):
        jobs = []
        for use, own in items:
            sine = ("sine", RECORD, characterise.AMPLITUDE, frequency, characterise.INPUT_PHASE)
            jobs += [("parameters", use), ("trim", own), sine]
        return [record.codes for record in run.run(jobs)]

    trimmed_records = sum(in_chunks(runs, spectra, list(zip(used[:WORST_OF], codes[:WORST_OF]))), [])
    untrimmed_records = sum(in_chunks(runs, spectra, list(zip(used[:WORST_OF], untrimmed[:WORST_OF]))), [])
    sfdr = [measure.sfdr_db(record, CYCLES) for record in trimmed_records]
    sfdr_untrimmed = [measure.sfdr_db(record, CYCLES) for record in untrimmed_records]

    print(f"inl_lsb = {trimmed_inl[:WORST_OF].max():.4f}")
    print(f"inl_yield_pct = {100 * np.mean(trimmed_inl <= YIELD_LIMIT):.2f}")
    print(f"sfdr_db = {min(sfdr):.3f}")
    print(f"sndr_model_db = {min(measure.sndr_db(record, CYCLES) for record in trimmed_records):.3f}")
    print(f"dnl_lsb = {max(np.abs(measure.dnl(found_levels)).max() for found_levels in trimmed_levels[:WORST_OF]):.4f}")
    print(f"residual_worst_mv = {np.abs(residual[:WORST_OF]).max() * 1e3:.4f}")
    print(f"codes_at_ends = {int(np.count_nonzero((codes == 0) | (codes == trim.TRIM_CODES - 1)))}")
    print(f"inl_untrimmed_lsb = {untrimmed_inl[:WORST_OF].max():.4f}")
    print(f"inl_yield_untrimmed_pct = {100 * np.mean(untrimmed_inl <= YIELD_LIMIT):.2f}")
    print(f"sfdr_untrimmed_db = {min(sfdr_untrimmed):.3f}")

    np.savez(folder / "model_results.npz", levels=levels, codes=codes, trimmed=np.array(trimmed_levels),
             untrimmed=np.array(untrimmed_levels), residual=residual, before=before, trimmed_record=trimmed_records[0],
             untrimmed_record=untrimmed_records[0], cycles=CYCLES)
    print(f"bench_cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
