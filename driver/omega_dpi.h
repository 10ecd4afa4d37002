/* DPI glue of the bring-up driver */
#ifndef OMEGA_DPI_H
#define OMEGA_DPI_H

#define OMEGA_DPI_IDLE 0
#define OMEGA_DPI_READ 1
#define OMEGA_DPI_WRITE 2

#define OMEGA_DPI_DONE 0x80
#define OMEGA_DPI_RESULT_SHIFT 3

#ifdef __cplusplus
extern "C" {
#endif

int omega_dpi_clock(int read_data, int *offset, int *write_data, int *done);

#ifdef __cplusplus
}
#endif

#endif
