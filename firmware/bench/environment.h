/* Bring-up testbench environment */

#ifndef ENVIRONMENT_H
#define ENVIRONMENT_H

#include <stdint.h>

/* Testbench requests, never used by the driver */
void env_stop_reference(void);
void env_start_reference(void);
void env_wait_ns(uint32_t ns);
uint32_t env_time_ns(void);
int32_t env_fb_error_ppm(void);
uint32_t env_pins(void);

/* env_pins bits */
#define ENV_PIN_CLK_EN  0x1u
#define ENV_PIN_PFD_EN  0x2u
#define ENV_PIN_DIV_SEL_SHIFT 2u
#define ENV_PIN_DIV_SEL_MASK  0xCu

/* Bring-up cases, each returns its failure count */
int bringup_case(const char *name);

#endif
