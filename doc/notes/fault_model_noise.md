# A fault on the model's own figure: what was tried

Review finding R20 asks for a circuit slip that reaches the model through its block benches and fails a model row on the model's own figure. The model's agreement follows any slip that its block benches see, so the slip was aimed at model.noise_averaged_c (0.0965 C at ff_hot against 0.12 C).

Each candidate was patched into a clone of the project, netlisted with `make netlists`, and run with `signoff sim signoff/cistemp.toml noise --corner ff_hot`. The noise bench's averaged noise (0.0969 C unpatched, CI run of c975793) stands for the model's, which takes its white noise from the same decks.

| Slip in cistemp_fc | Averaged noise at ff_hot | Kept |
|---|---|---|
| Input pair M11, M12 at a tenth of their width (W 40, nf 4) | 0.1075 C | no: under the limit. The sampled noise is close to kT/C and hardly follows the pair's gm. |
| Fold degeneration R4, R5 at a tenth of their length | 1.0483 C | no: the OTA far from its design |
| R4, R5 at a third of their length | 0.2555 C | no |
| R4, R5 at half their length | 0.1405 C | yes: fc_degeneration_half |

With the kept slip, `signoff sim signoff/cistemp.toml model --corner ff_hot` on a patched copy read the model's averaged noise as 0.1399 C and its agreement as 0.0095 C: the model followed the changed OTA (its open-loop gain fell to 25,424) and failed on its noise alone. The CI run of e32dcaf caught it at ff_hot with the same 0.1399 C. The model's OTA bench read 88 dB at the phase-B level with the slip, below the 96 dB of the ota_gain row; the row's own bench (fc_gain) was not run with it.

The model bench is the only bench with model figures, so the fault reruns it at every corner (doc/notes/model_bench_cost.md).
