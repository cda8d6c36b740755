// Entry points of the Tunvik TX AMI library, with the IBIS-AMI standard's C signatures.

#ifndef TUNVIK_TX_H
#define TUNVIK_TX_H

#ifdef __cplusplus
extern "C" {
#endif

long AMI_Init(double *impulse_matrix, long row_size, long aggressors, double sample_interval, double bit_time,
              char *AMI_parameters_in, char **AMI_parameters_out, void **AMI_memory_handle, char **msg);

long AMI_GetWave(double *wave, long wave_size, double *clock_times, char **AMI_parameters_out, void *AMI_memory);

long AMI_Close(void *AMI_memory);

#ifdef __cplusplus
}
#endif

#endif
